import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [path for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]
CONFIGS += sorted((ROOT / "benches" / "blocks").glob("*.toml"))

# build folders that a bench may name: the drawn ring's GDS is an input of every bench that lists the ring
SHARED_INPUTS = {"layout"}
# results that signoff or an earlier run left behind
FORBIDDEN = ("build/cache", "build/signoff", "SMITICK_CACHE", "spec/values.csv", "spec/table.md")


def normalised(text):
    """Path joins written as ROOT / "build" / "x" or Path("build") / "x" read as build/x."""
    return re.sub(r"\s*/\s*", "/", re.sub(r"[()]", " ", re.sub(r"[\"']", "", text)))


def foreign_paths(text, own):
    """Places in text that name a run folder other than the bench's own."""
    flat = normalised(text)
    found = {name for name in FORBIDDEN if name in flat}
    found |= {f"build/{folder}" for folder in re.findall(r"\bbuild/(\w+)", flat)
              if folder not in SHARED_INPUTS | set(own)}
    return sorted(found)


def loaded_files(script):
    """The script and every project file that it imports or loads, followed through."""
    seen, todo = set(), [script]
    while todo:
        path = todo.pop()
        if path in seen or not path.is_file():
            continue
        seen.add(path)
        text = path.read_text()
        flat = normalised(text)
        for package, names in re.findall(r"^\s*from (measurement|model) import ([\w, ]+)", text, re.MULTILINE):
            todo += [ROOT / package / f"{name.strip()}.py" for name in names.split(",")]
        todo += [ROOT / found for found in re.findall(r"\bbenches/[\w/]+\.py", flat)]
    return seen


def bench_commands():
    """(config, bench name, command) for every bench that runs a command."""
    commands = []
    for config in CONFIGS:
        data = tomllib.loads(config.read_text())
        for bench in data.get("bench", []):
            for key in ("command", "post"):
                if key in bench:
                    commands.append((config.name, bench["name"], bench[key]))
    return commands


def scripts(command):
    return [ROOT / word for word in command.split() if word.endswith(".py")]


def test_every_bench_command_is_found():
    commands = bench_commands()
    assert {"model", "loop", "ring", "monitor", "pfd", "pump_legs"} <= {name for _, name, _ in commands}
    for config, name, command in commands:
        for script in scripts(command):
            assert script.is_file(), f"{config}: bench {name} runs {script}, which is missing"


@pytest.mark.parametrize("config, name, command", bench_commands(),
                         ids=[f"{config}:{name}" for config, name, _ in bench_commands()])
def test_no_bench_names_another_bench_run_folder(config, name, command):
    # a script that serves two benches (model.py for model and loop) may name either's folder
    own = {other for _, other, text in bench_commands() if set(scripts(text)) & set(scripts(command))}
    assert foreign_paths(command, own) == []
    for script in scripts(command):
        for path in loaded_files(script):
            assert foreign_paths(path.read_text(), own) == [], f"{path.relative_to(ROOT)} (bench {name})"


def test_the_check_sees_a_foreign_folder():
    assert foreign_paths('cache = ROOT / "build" / "cache"', {"model"}) == ["build/cache"]
    assert foreign_paths("params = 'build/signoff/smitick.sim.model/params.json'", {"loop"})[0] == "build/signoff"
    assert foreign_paths('work = ROOT / "build" / "ring"', {"model"}) == ["build/ring"]
    assert foreign_paths('work = ROOT / "build" / "ring"', {"ring"}) == []
    assert foreign_paths('gds = "build/layout/ring.gds"', {"ring"}) == []
    assert foreign_paths("values = Path('spec') / 'values.csv'", {"pfd"}) == ["spec/values.csv"]


def test_the_loaded_files_are_followed():
    found = loaded_files(ROOT / "benches" / "model.py")
    for part in ("benches/ring.py", "benches/model/decks.py", "benches/jitter.py", "benches/loop.py",
                 "measurement/spice.py", "model/fit.py"):
        assert ROOT / part in found
