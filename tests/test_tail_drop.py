import os
import stat
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "review" / "tail_drop.sh"

# A stand-in for ngspice that prints the deck's DROP line with a value that follows the deck's
# temperature, or with none, or fails, as the test asks.
FAKE = """#!/usr/bin/env bash
deck=$1
[ "$deck" = -b ] && deck=$2
line=$(grep -o 'echo "DROP[^"]*"' "$deck" | sed 's/^echo "//; s/"$//')
temp=$(echo "$line" | awk '{print $4}')
case "${FAKE_MODE:-value}:$deck" in
  fail:*_105_3.15_1.15575.cir) exit 1 ;;
  empty:*_105_3.15_1.15575.cir) echo "${line% *} " ;;
  *) echo "${line% *} $(awk -v t="$temp" 'BEGIN {printf "%.4f", 0.24 + t / 10000}')" ;;
esac
"""


def run(tmp_path, mode="value", kit=None):
    tools = tmp_path / "tools"
    tools.mkdir(exist_ok=True)
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    if kit is None:
        kit = tmp_path / "pdk"
        (kit / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True, exist_ok=True)
        (kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").write_text("\n")
    env = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", PDK_ROOT=str(kit), FAKE_MODE=mode, CORES="2")
    return subprocess.run(["bash", str(SCRIPT), str(tmp_path / "run")], capture_output=True, text=True, env=env,
                          timeout=120)


def test_least_and_largest_drop_of_all_108_conditions(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    least, largest = done.stdout.split("\n")[:2]
    assert least.split()[3] == "-40" and least.split()[-1] == "0.2360"
    assert largest.split()[3] == "105" and largest.split()[-1] == "0.2505"
    assert len(list((tmp_path / "run").glob("drop_*.cir"))) == 108


def test_a_run_without_a_value_fails(tmp_path):
    done = run(tmp_path, "empty")
    assert done.returncode != 0
    assert "99 of 108 runs gave a drop" in done.stdout  # nine corners at 105 C, 3.15 V, top of V_REF


def test_a_failed_run_fails(tmp_path):
    done = run(tmp_path, "fail")
    assert done.returncode != 0
    assert "ngspice failed" in done.stdout


def test_missing_kit_fails(tmp_path):
    done = run(tmp_path, kit=tmp_path / "nokit")
    assert done.returncode != 0
