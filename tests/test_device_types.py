"""The analog netlists use only nfet_01v8, pfet_01v8, cap_mim_m3_1 and the kit's resistors."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "device_types.py"
CASES = ROOT / "tests" / "cases"


def run(*paths):
    return subprocess.run([sys.executable, str(TOOL), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def test_every_ip_netlist_uses_the_named_devices():
    done = run()
    assert done.returncode == 0, done.stdout + done.stderr
    listed = done.stdout
    assert "ip/hackle_mux.spice:" in listed
    assert "ip/hackle_int1.spice:" in listed
    assert "0 faults" in listed


def test_low_vt_transistors_fail():
    done = run(CASES / "devices_low_vt.spice")
    assert done.returncode == 1
    assert "xn is sky130_fd_pr__nfet_01v8_lvt" in done.stdout
    assert "xp is sky130_fd_pr__pfet_01v8_lvt" in done.stdout


def test_named_devices_resistor_and_wire_load_pass():
    done = run(CASES / "devices_named.spice")
    assert done.returncode == 0, done.stdout
    assert "1 cap_mim_m3_1, 1 nfet_01v8, 1 pfet_01v8, 1 res_high_po, 1 wire load" in done.stdout


def test_plain_capacitor_raw_mosfet_and_unknown_subcircuit_fail():
    done = run(CASES / "devices_unread.spice")
    assert done.returncode == 1
    assert "c1 is a capacitor element" in done.stdout
    assert "m1 is a MOSFET element" in done.stdout
    assert "names buffer_nowhere" in done.stdout


def test_missing_file_fails():
    done = run(CASES / "no_such_netlist.spice")
    assert done.returncode == 1
