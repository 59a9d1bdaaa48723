import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The backend's hooks in the order pip calls them in a build of its own. pip wheel --no-build-isolation
# skips get_requires_for_build_wheel, the hook whose egg_info runs before setuptools has made any
# folder, so it builds even with an egg_base that a clean clone lacks. Each hook rewrites sys.argv,
# so the wheels' folder is read before the first.
HOOKS = """
import sys
from setuptools import build_meta
wheels = sys.argv[1]
build_meta.get_requires_for_build_wheel()
build_meta.build_wheel(wheels)
"""


def test_a_clean_copy_builds_a_wheel(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "hopline", source / "hopline", ignore=shutil.ignore_patterns("__pycache__"))
    wheels = tmp_path / "wheels"
    wheels.mkdir()

    run = subprocess.run([sys.executable, "-c", HOOKS, str(wheels)], cwd=source, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    [wheel] = wheels.glob("hopline-*.whl")
    assert "hopline/size.py" in zipfile.ZipFile(wheel).namelist()
    assert not (source / "build").exists()
