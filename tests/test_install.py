"""The Makefile's install target, which the README's make and make test run first."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make(*args):
    # PYTHON=true: the pip line runs as a no-op; SUDO is the command put before apt-get
    return subprocess.run(["make", "-s", "install", "PYTHON=true", *args], cwd=ROOT,
                          capture_output=True, text=True)


def dry_run(target):
    return subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.splitlines()


def test_both_commands_install_first():
    for target in ("test", "all"):
        lines = dry_run(target)
        pip = [i for i, line in enumerate(lines) if "pip install" in line and "requirements.txt" in line]
        assert pip, target
        later = [i for i, line in enumerate(lines) if "pytest" in line or "heavyoxide.build" in line]
        assert later and pip[0] < later[0], target


def test_missing_tool_asks_apt_for_its_package():
    out = make("APT_TOOLS=sh:dash nokit_tool:nokit nokit_too:nokit", "SUDO=echo")
    assert out.returncode == 0, out.stderr
    # each package once, and none whose tool is there
    assert "apt-get install -y -qq nokit" in out.stdout.splitlines()


def test_present_tools_ask_nothing():
    out = make("APT_TOOLS=sh:dash make:make", "SUDO=echo")
    assert out.returncode == 0, out.stderr
    assert "apt-get" not in out.stdout


def test_failed_apt_fails():
    out = make("APT_TOOLS=nokit_tool:nokit", "SUDO=false")
    assert out.returncode != 0
