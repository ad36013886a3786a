import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """The extracted netlist of every drawn cell, from make lib's build/extracted or from an extraction of our own."""
    built = ROOT / "build" / "extracted"
    names = [f"{path.stem}.spice" for path in (ROOT / "layout").glob("gestep_*.py")]
    if all((built / name).exists() for name in names):
        return built
    if shutil.which("signoff") is None:
        pytest.fail("build/extracted lacks netlists and the signoff command that extracts them is not on PATH")

    # each worker extracts into its own folder, because signoff's default folders in build/ take one run at a time
    folder = tmp_path_factory.mktemp("extract")
    done = subprocess.run(["signoff", "extract", "signoff/gestep.toml", "--out", str(folder / "signoff"),
                           "--to", str(folder / "extracted")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    missing = [name for name in names if not (folder / "extracted" / name).exists()]
    assert not missing, f"signoff extract wrote no {', '.join(missing)}"
    return folder / "extracted"
