import sys
import tempfile

import klayout.db as db

from velum import ngspice

from . import LayoutError, tech


def load_library():
    """The kit's PCell library, loaded from the kit under PDK_ROOT when KLayout has not registered it."""
    found = db.Library.library_by_name(tech.LIBRARY)
    if found is not None:
        return found

    folder = ngspice.kit_root() / ngspice.KIT / "libs.tech" / "klayout" / "python"
    if not (folder / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"{folder / 'sg13g2_pycell_lib'} does not exist; set PDK_ROOT to the folder that holds "
                          f"{ngspice.KIT}")
    for path in (folder, folder / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))

    # the kit writes a preprocessed copy of some PCell modules under a fixed name in the temporary folder and
    # deletes it after loading, so a private folder keeps concurrent loads from deleting each other's copy
    with tempfile.TemporaryDirectory(prefix="pcell_library_") as private:
        shared, tempfile.tempdir = tempfile.tempdir, private
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = shared

    found = db.Library.library_by_name(tech.LIBRARY)
    if found is None:
        raise LayoutError(f"loading the kit's sg13g2_pycell_lib registered no library {tech.LIBRARY}")
    return found
