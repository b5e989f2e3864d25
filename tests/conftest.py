# Shared fixtures
import shutil
from pathlib import Path

import pytest

from plumbdelay.kit import KIT_NAME, Kit

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture
def fake_kit(tmp_path, kit):
    """Build a kit tree under tmp_path: models, .spiceinit and the cell netlist copied, the rest linked."""
    def build():
        root = tmp_path / "pdk" / KIT_NAME
        ngspice = root / "libs.tech" / "ngspice"
        stdcell = root / "libs.ref" / "sg13g2_stdcell"

        # copy what a test may edit
        shutil.copytree(kit.models, ngspice / "models")
        shutil.copyfile(kit.spiceinit, ngspice / ".spiceinit")
        (stdcell / "spice").mkdir(parents=True)
        shutil.copyfile(kit.netlist, stdcell / "spice" / kit.netlist.name)

        # Link the rest. The copied .spiceinit loads the OSDI models through $PDK_ROOT/$PDK, so they
        # resolve through the osdi link.
        (ngspice / "osdi").symlink_to(kit.osdi, target_is_directory=True)
        (stdcell / "lef").symlink_to(kit.lef.parent, target_is_directory=True)
        (stdcell / "lib").symlink_to(kit.liberty_dir, target_is_directory=True)
        return root
    return build


@pytest.fixture(scope="session")
def fitted(kit, tmp_path_factory):
    """A build folder per cell with its devices fitted and its planes measured at tt, made once."""
    made = {}

    def build(cell):
        if cell not in made:
            from plumbdelay import caps, devices
            folder = tmp_path_factory.mktemp(f"fitted_{cell}")
            print(f"fitting and measuring {cell} at tt", flush=True)
            # the fit reads the current planes of the plain stages, so caps comes first
            caps.caps_corner(kit, "tt", (cell,), folder)
            devices.fit_corner(kit, "tt", (cell,), folder)
            made[cell] = folder
        return made[cell]
    return build
