import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(autouse=True, scope="session")
def plans(tmp_path_factory):
    # each pytest worker plans into a folder of its own, because two workers that plan one cell at once
    # write the same partial file in build/plans; the kept plans are copied in first and the new ones out at the end.
    # The tests that plan the adder, minutes of one core, are in xdist_group adder, so that one worker plans it once.
    saved = os.environ.get("ATTUNE_PLANS")
    shared = Path(saved or ROOT / "build" / "plans")
    own = tmp_path_factory.mktemp("plans")
    for path in shared.glob("*.json"):
        shutil.copy(path, own)
    os.environ["ATTUNE_PLANS"] = str(own)
    yield own
    if saved is None:
        del os.environ["ATTUNE_PLANS"]
    else:
        os.environ["ATTUNE_PLANS"] = saved

    shared.mkdir(parents=True, exist_ok=True)
    for path in own.glob("*.json"):
        target = shared / path.name
        if not target.exists():
            partial = shared / f"{path.name}.{os.getpid()}.partial"
            shutil.copy(path, partial)
            partial.replace(target)


@pytest.fixture
def project(tmp_path, monkeypatch):
    # a copy of the sources that the build reads, as the working folder
    for name in ("template.toml", "sizes", "README.md"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    monkeypatch.chdir(tmp_path)
    return tmp_path
