import ast
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("checkercell", "blocks")

# import name of each distribution that differs from it
IMPORT_NAMES = {}


def declared(pyproject):
    project = tomllib.loads(Path(pyproject).read_text())["project"]
    names = set()
    for requirement in project.get("dependencies", []):
        name = re.match(r"[A-Za-z0-9_.-]+", requirement).group(0).lower()
        names.add(IMPORT_NAMES.get(name, name))
    return names


def imported(folders):
    names = set()
    for folder in folders:
        for path in Path(folder).rglob("*.py"):
            for node in ast.walk(ast.parse(path.read_text(), str(path))):
                if isinstance(node, ast.Import):
                    names.update(alias.name.split(".")[0] for alias in node.names)
                elif isinstance(node, ast.ImportFrom) and node.level == 0:
                    names.add(node.module.split(".")[0])
    return {name for name in names
            if name not in sys.stdlib_module_names and name not in PACKAGES}


def test_every_import_is_declared():
    found = imported(ROOT / package for package in PACKAGES)
    assert found, "no third-party import found, so the scan read nothing"
    assert found <= declared(ROOT / "pyproject.toml"), found - declared(ROOT / "pyproject.toml")


def test_undeclared_import_is_found(tmp_path):
    (tmp_path / "module.py").write_text("import os\nimport nokit_layout.db\nfrom numpy import array\n")
    pyproject = tmp_path / "pyproject.toml"
    pyproject.write_text('[project]\nname = "x"\ndependencies = ["numpy>=1"]\n')
    assert imported([tmp_path]) - declared(pyproject) == {"nokit_layout"}
