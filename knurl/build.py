"""Builds a layout source (a lab's reference.py or a student's layout.py) into GDS with Magic."""
import importlib.util
from pathlib import Path

from . import magic
from .draw import Cell, counting, write_markers
from .errors import KnurlError


def load_source(source: Path) -> list:
    """Import the layout source and call its build(); it returns a Cell or a list of Cells."""
    if not source.exists():
        raise KnurlError(f"no layout source at {source}")
    spec = importlib.util.spec_from_file_location(f"knurl_layout_{abs(hash(str(source)))}", source)
    module = importlib.util.module_from_spec(spec)
    try:
        with counting(source.name):
            spec.loader.exec_module(module)
            if not hasattr(module, "build"):
                raise KnurlError(f"{source.name} has no build() function")
            cells = module.build()
    except KnurlError:
        raise
    except SystemExit as exc:  # sys.exit() in a source ends its drawing, not knurl
        where = _source_line(exc, source)
        raise KnurlError(f"layout source {source.name} called sys.exit({exc.code!r}){where}: "
                         f"build() must return its cells") from None
    except Exception as exc:  # a student's source may raise anything: report it in one line
        where = _source_line(exc, source)
        raise KnurlError(f"layout source {source.name} raised {type(exc).__name__}: {exc}{where}") from None
    cells = cells if isinstance(cells, list) else [cells]
    if not cells or not all(isinstance(c, Cell) for c in cells):
        raise KnurlError(f"{source.name}: build() must return a Cell or a list of Cells")
    return cells


def _source_line(exc: Exception, source: Path) -> str:
    tb = exc.__traceback__
    line = None
    while tb is not None:
        if tb.tb_frame.f_code.co_filename == str(source):
            line = tb.tb_lineno
        tb = tb.tb_next
    return f" (line {line})" if line else ""


def build_cells(cells: list, outdir: Path) -> dict:
    """Draw each cell in a fresh Magic run; return name -> GDS path."""
    outdir.mkdir(parents=True, exist_ok=True)
    gds = {}
    for cell in cells:
        stale = outdir / f"{cell.name}.mag"
        stale.unlink(missing_ok=True)   # `load` would reopen a stale .mag
        path = outdir / f"{cell.name}.gds"
        path.unlink(missing_ok=True)
        magic.run_script(cell.to_tcl(str(path.resolve())), outdir, f"draw_{cell.name}")
        if not path.exists():
            raise KnurlError(f"magic wrote no GDS for {cell.name} (log: {outdir / ('draw_' + cell.name + '.log')})")
        write_markers(cell, path)      # layers Magic cannot paint (the hv frame's ThickGateOx)
        gds[cell.name] = path
    return gds


def build_source(source: Path, outdir: Path) -> tuple[list, dict]:
    cells = load_source(source)
    return cells, build_cells(cells, outdir)
