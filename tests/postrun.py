import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder):
    """Runs a bench's post script on a folder as signoff would, with no sign-off variables set."""
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), str(folder)],
                          capture_output=True, text=True, env=environment)


def figures(output):
    parsed = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        parsed[name] = float(value)
    return parsed


def measure(script, folder):
    """The figures of a post script that must succeed on the folder."""
    result = run_post(script, folder)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def edit_line(path, index, edit):
    """Rewrites one line of a data file, to garble or cut it."""
    lines = Path(path).read_text().splitlines()
    lines[index] = edit(lines[index])
    Path(path).write_text("\n".join(lines) + "\n")


def assert_fails(script, folder, message):
    """The post script must exit non-zero with the message and print no figure."""
    result = run_post(script, folder)
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert result.stdout == ""
