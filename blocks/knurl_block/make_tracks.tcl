# Routing tracks at the kit tech LEF's pitches (Metal1/3/5 horizontal 0.42, Metal2/4 vertical
# 0.48, offset 0), which our cells' pins are drawn on (docs/frame.md: Metal2 pins at x = 0.48 k).
# The platform's make_tracks.tcl swaps them (Metal2 at 0.42): then a 0.48 site lands on seven
# track offsets and a 3.78 row on eight, and the router works out pin access for every one of
# those placements of every cell. The two top metals are as the platform has them.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
