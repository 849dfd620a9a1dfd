# Deliberate test bug, used only by the tests (never part of the product).
# Planted fault for the pin-access check (knurl.block.stock.pin_access): a double-height macro
# whose only signal pin A is a small Metal1 pad ringed by Metal2 and Metal1 obstructions, so no
# via from Metal2 can land on it and no Metal1 wire can leave it. OpenROAD's pin access must
# report A without an access point at every placement.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE knurl_dh
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END knurl_dh

MACRO knurl_hemmed
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE knurl_dh ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.86 1.80 1.06 2.00 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4.00 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.30 1.30 1.62 1.62 ;
      RECT 0.30 2.18 1.62 2.50 ;
      RECT 0.30 1.62 0.68 2.18 ;
      RECT 1.24 1.62 1.62 2.18 ;
    LAYER Metal2 ;
      RECT 0.10 0.40 1.82 3.40 ;
  END
END knurl_hemmed

END LIBRARY
