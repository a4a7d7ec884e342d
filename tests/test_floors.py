import ast
import importlib.util
from pathlib import Path

import pytest

from lacon import cli

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "lacon"

# A module imports from its own package or from a lower floor. Sizing and checks share
# a floor, so neither imports the other.
FLOORS = {
    "lacon.arguments": 0,
    "lacon.kit": 0,
    "lacon.draw": 1,
    "lacon.primitives": 2,
    "lacon.sizing": 3,
    "lacon.checks": 3,
    "lacon.blocks": 4,
}
TOP = {"lacon.cli", "lacon.__main__"}     # may import anything
TOP_FLOOR = max(FLOORS.values()) + 1


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def modules():
    return sorted(module_name(path) for path in PACKAGE.rglob("*.py") if "__pycache__" not in path.parts)


def group(module):
    """The floor's key of a lacon module, or None when it has no floor."""
    parts = module.split(".")
    if parts[0] != "lacon" or len(parts) < 2:
        return None
    key = ".".join(parts[:2])
    if key in TOP:
        return key
    return key if key in FLOORS else None


def floor(key):
    return TOP_FLOOR if key in TOP else FLOORS[key]


def imported(module, source, is_package=False):
    """Every lacon module that `source` imports, anywhere in its text."""
    package = module if is_package else module.rpartition(".")[0]
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                stem = ".".join(base + ([node.module] if node.module else []))
            else:
                stem = node.module
            # the stem names the floor, except after `from lacon import`
            found += [f"{stem}.{alias.name}" if stem.count(".") < 1 else stem for alias in node.names]
    return [name for name in found if name == "lacon" or name.startswith("lacon.")]


def problems(module, source, is_package=False):
    targets = imported(module, source, is_package)
    if module == "lacon":
        return [f"lacon imports {target}" for target in targets]
    own = group(module)
    if own is None:
        return [f"{module} lies on no floor"]
    if own in TOP:
        return []
    found = []
    for target in targets:
        key = group(target)
        if key == own:
            continue
        if key is None:
            found.append(f"{module} imports {target}, which lies on no floor")
        elif floor(key) >= floor(own):
            found.append(f"{module} (floor {floor(own)}) imports {target} (floor {floor(key)})")
    return found


# EVERY MODULE
@pytest.mark.parametrize("module", modules())
def test_imports_only_from_lower_floors(module):
    path = PACKAGE.joinpath(*module.split(".")[1:])
    path = path / "__init__.py" if path.is_dir() else path.with_suffix(".py")
    assert problems(module, path.read_text(), path.name == "__init__.py") == []


def test_every_command_names_a_module():
    for module in [*cli.COMMANDS.values(), *cli.CHECKS.values()]:
        assert importlib.util.find_spec(module) is not None, module
        assert group(module) is not None, module


# THE TEST ITSELF
@pytest.mark.parametrize("module, source", [
    ("lacon.draw.row", "from lacon.primitives import pair\n"),
    ("lacon.draw.row", "import lacon.primitives.pair\n"),
    ("lacon.primitives.pair", "from lacon.sizing.design import Design\n"),
    ("lacon.sizing.hand", "from lacon.checks import bins\n"),
    ("lacon.checks.bins", "from lacon.sizing import design\n"),
    ("lacon.sizing.netlist", "def write():\n    from lacon.blocks import cells\n"),
    ("lacon.kit.points", "from lacon import cli\n"),
    ("lacon.kit.points", "from lacon import arguments\n"),
    ("lacon.blocks.build", "from lacon import cli\n"),
    ("lacon.primitives.ring", "from ..sizing import hand\n"),
    ("lacon.sizing.tables", "from lacon import extras\n"),
])
def test_upward_import_is_refused(module, source):
    assert len(problems(module, source)) == 1


def test_downward_and_own_imports_pass():
    source = ("from lacon import arguments\n"
              "from lacon.kit import paths\n"
              "from lacon.kit.paths import KitError\n"
              "from lacon.draw import rules\n"
              "from lacon.primitives.pair import DiffPair\n"
              "from lacon.sizing import design as records\n"
              "from . import tables\n"
              "import lacon.kit.points\n")
    assert problems("lacon.sizing.hand", source) == []
    assert problems("lacon.cli", "from lacon.blocks import build\nfrom lacon.checks import bins\n") == []


def test_module_without_a_floor_is_refused():
    assert problems("lacon.extras", "import os\n") == ["lacon.extras lies on no floor"]
    assert problems("lacon", "from lacon.kit import paths\n") == ["lacon imports lacon.kit"]
