# =============================================================================
# postrun.py : runs a bench post script and reads what it printed
# =============================================================================
import os
import re
import subprocess
import sys

FIGURE = re.compile(r"([a-z0-9_]+) = (\S+)")


def post(root, script, folder=None, arguments=()):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"busrill.post.{script}", *arguments],
                          cwd=root, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = []
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def failed(result, script, pattern):
    assert result.returncode != 0
    assert result.stdout.strip() == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"busrill.post.{script}: error: ")
    assert re.search(pattern, lines[0]), lines[0]
