import importlib
import tomllib
from fnmatch import fnmatch
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# module paths before the package took its two halves
OLD = ("cells", "cellsigma", "gain", "liberty", "lookup", "lut", "mcrun", "mismatch", "montecarlo", "nested", "nldm",
       "orthogonal", "sources", "sweeps", "variance", "vt", "vtable")


@pytest.mark.parametrize("name", OLD)
def test_an_old_module_path_fails(name):
    with pytest.raises(ModuleNotFoundError):
        importlib.import_module(f"zoma.{name}")


@pytest.mark.parametrize("name", ["lut_section", "sigma_section", "write_study"])
def test_an_old_report_name_fails(name):
    assert not hasattr(importlib.import_module("zoma.report"), name)


@pytest.mark.parametrize("module", ["zoma.device.vt", "zoma.cell.sigmacheck", "zoma.report.device", "zoma.sim"])
def test_the_new_paths_import(module):
    assert importlib.import_module(module).__file__.startswith(str(ROOT / "zoma"))


def unlisted(root: Path, setuptools: dict) -> list[str]:
    """Folders of modules or templates that the install leaves out, and files that no package-data pattern takes."""
    packages = set(setuptools["packages"])
    data = setuptools.get("package-data", {})
    missing = []
    for folder in sorted([root, *root.rglob("*")]):
        if not folder.is_dir() or folder.name == "__pycache__":
            continue
        files = [path for path in folder.iterdir() if path.is_file() and path.suffix != ".pyc"]
        if not files:
            continue
        name = ".".join(folder.relative_to(root.parent).parts)
        if name not in packages:
            missing.append(name)
            continue
        for path in files:
            if path.suffix != ".py" and not any(fnmatch(path.name, pattern) for pattern in data.get(name, [])):
                missing.append(f"{name}: {path.name}")
    return missing


def test_the_install_lists_every_package_and_template():
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    assert unlisted(ROOT / "zoma", setuptools) == []
    assert "zoma.decks" in setuptools["packages"]


def test_an_unlisted_folder_or_template_is_found(tmp_path):
    root = tmp_path / "zoma"
    (root / "decks").mkdir(parents=True)
    (root / "cell").mkdir()
    (root / "__init__.py").write_text("")
    (root / "cell" / "__init__.py").write_text("")
    (root / "decks" / "a.sp").write_text("")
    (root / "decks" / "b.cir").write_text("")
    setuptools = {"packages": ["zoma", "zoma.decks"], "package-data": {"zoma.decks": ["*.sp"]}}
    assert unlisted(root, setuptools) == ["zoma.cell", "zoma.decks: b.cir"]
