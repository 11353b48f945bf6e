# ----------------------------------------------------------------------------
# test_layers.py  characterize/ imports nothing above it
# ----------------------------------------------------------------------------
import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = Path(__file__).parent / "faults"
ABOVE  = ("udwaveline.checks", "udwaveline.pending", "udwaveline.liberty.writer",
          "udwaveline.library", "udwaveline.cli")


# ----------------------------------------------------------------------------
# Import rule
# ----------------------------------------------------------------------------
def _call_name(function):
    if isinstance(function, ast.Attribute):
        return function.attr
    return function.id if isinstance(function, ast.Name) else None


def imported_modules(path, package):
    """(line, module) for every import in a file, relative forms resolved
    against the file's package. The names of a from-import count as modules
    too, because `from udwaveline import pending` imports the module."""
    tree = ast.parse(path.read_bytes(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise ImportError(f"line {node.lineno}: relative import above the top package")
                base = ".".join(parts[:len(parts) - node.level + 1] + [node.module] * bool(node.module))
            found.append((node.lineno, base))
            found += [(node.lineno, f"{base}.{alias.name}") for alias in node.names if alias.name != "*"]
        elif isinstance(node, ast.Call) and _call_name(node.func) in ("import_module", "__import__"):
            # a computed name cannot be judged, so it is reported as itself
            argument = node.args[0] if node.args else None
            named = isinstance(argument, ast.Constant) and isinstance(argument.value, str)
            found.append((node.lineno, argument.value if named else "<computed name>"))
    return found


def above(module):
    return module == "<computed name>" or any(module == name or module.startswith(name + ".")
                                              for name in ABOVE)


def layer_problems(tree):
    """Every import in udwaveline/characterize/ of a module that stands above
    it, and every file there that cannot be parsed."""
    folder = Path(tree) / "udwaveline" / "characterize"
    files = sorted(folder.rglob("*.py"))
    if not files:
        return [f"{folder}: no module found"]
    problems = []
    for path in files:
        package = ".".join(path.parent.relative_to(tree).parts)
        try:
            modules = imported_modules(path, package)
        except (SyntaxError, ValueError, ImportError) as error:
            problems.append(f"{path}: cannot be parsed ({error})")
            continue
        problems += [f"{path}:{line}: imports {module}" for line, module in modules if above(module)]
    return problems


def _tree(tmp_path, text, name="udwaveline/characterize/module.py"):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / "udwaveline" / "characterize" / "__init__.py").write_text("")
    path.write_text(text)
    return tmp_path


# ----------------------------------------------------------------------------
# The tree as it stands
# ----------------------------------------------------------------------------
def test_characterize_imports_nothing_above_it():
    assert layer_problems(ROOT) == []


# ----------------------------------------------------------------------------
# Each import form
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, module", [
    ("import udwaveline.pending\n",                               "udwaveline.pending"),
    ("import udwaveline.checks.offcap as check\n",                "udwaveline.checks.offcap"),
    ("from udwaveline import pending\n",                          "udwaveline.pending"),
    ("from udwaveline.checks import offcap\n",                    "udwaveline.checks"),
    ("from udwaveline.liberty.writer import write_library\n",     "udwaveline.liberty.writer"),
    ("from udwaveline.liberty import syntax, writer\n",           "udwaveline.liberty.writer"),
    ("from .. import pending\n",                                  "udwaveline.pending"),
    ("from ..checks.offcap import level_tag\n",                   "udwaveline.checks.offcap"),
    ("from ..liberty import writer as liberty\n",                 "udwaveline.liberty.writer"),
    ("from ..library import *\n",                                 "udwaveline.library"),
    ("def run():\n    from udwaveline import cli\n",              "udwaveline.cli"),
    ("import importlib\nimportlib.import_module('udwaveline.pending')\n", "udwaveline.pending"),
    ("import importlib\nname = 'pending'\nimportlib.import_module(name)\n", "<computed name>"),
])
def test_every_import_form_of_a_module_above_fails(tmp_path, text, module):
    problems = layer_problems(_tree(tmp_path, text))
    assert problems and any(problem.endswith(f"imports {module}") for problem in problems), problems


def test_relative_import_from_a_subpackage_resolves_to_the_package_above(tmp_path):
    tree = _tree(tmp_path, "from ...pending import write_left_out\n", "udwaveline/characterize/sub/module.py")
    assert [problem.split(": ")[-1] for problem in layer_problems(tree)] == \
        ["imports udwaveline.pending", "imports udwaveline.pending.write_left_out"]


@pytest.mark.parametrize("text", [
    "from udwaveline.liberty import syntax\n",
    "from udwaveline.liberty.reader import read_library\n",
    "from ..liberty import reader\n",
    "from . import offcap\n",
    "from .. import kit\n",
    "import udwaveline.checksum\n",
    "import udwaveline.pendingrows\n",
])
def test_modules_at_or_below_pass(tmp_path, text):
    assert layer_problems(_tree(tmp_path, text)) == []


# ----------------------------------------------------------------------------
# Unreadable input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["def broken(:\n    pass\n", "import udwaveline.kit\x00\n",
                                  "from .... import pending\n"])
def test_garbled_module_fails(tmp_path, text):
    problems = layer_problems(_tree(tmp_path, text))
    assert len(problems) == 1 and "module.py: cannot be parsed" in problems[0]


def test_missing_folder_fails(tmp_path):
    assert layer_problems(tmp_path) == [f"{tmp_path / 'udwaveline' / 'characterize'}: no module found"]


# ----------------------------------------------------------------------------
# Planted import
# ----------------------------------------------------------------------------
def test_planted_import_fails_the_rule_on_a_copy(tmp_path):
    patch = FAULTS / "characterize_imports_pending.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    shutil.copytree(ROOT / "udwaveline", tmp_path / "udwaveline", ignore=shutil.ignore_patterns("__pycache__"))
    assert layer_problems(tmp_path) == []
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)

    problems = layer_problems(tmp_path)
    flow = tmp_path / "udwaveline" / "characterize" / "flow.py"
    assert problems and all(problem.startswith(f"{flow}:") for problem in problems), problems
    assert any(problem.endswith("imports udwaveline.pending") for problem in problems)
