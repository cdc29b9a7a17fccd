"""Dose step tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lias import dose, kit, measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXPECTED = {"xdut.xleft.x1", "xdut.xleft.xm2", "xdut.xright.x1", "xdut.xright.xm2", "xdut.xp"}


def run_dose(*arguments):
    """Run the dose step's command line and return its exit code and output."""
    done = subprocess.run([sys.executable, "-m", "lias.dose", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done.returncode, kit.values(done.stdout)


# Hierarchy walk

def test_walk_counts_pfets():
    subcircuits, top = dose.read([CASES / "dose_hierarchy.spice"], CASES / "dose_deck.sp")
    assert set(dose.pfet_paths(subcircuits, top)) == EXPECTED
    assert len(dose.pfet_paths(subcircuits, top)) == 5
    assert dose.pfet_count(subcircuits, top) == 5


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(dose.NetlistError, match="half_cell"):
        dose.read([CASES / "dose_missing.spice"])
    code, _ = run_dose(CASES / "dose_missing.spice", "--dvth", 0.175, "--mu", 0.75, "--out", tmp_path / "dose.alter")
    assert code != 0


def test_no_pfet_fails(tmp_path):
    deck = tmp_path / "empty.sp"
    deck.write_text("* no pfets\nxdut vdd a b c nothing\n.subckt nothing vdd a b c\n.ends\n.end\n")
    code, found = run_dose(CASES / "dose_hierarchy.spice", "--deck", deck, "--dvth", 0.175, "--mu", 0.75,
                           "--out", tmp_path / "dose.alter")
    assert code != 0
    assert found["dose_pfets_altered"] == 0


def test_alters_reach_every_pfet_in_ngspice(tmp_path):
    """Include the command line's block in the two-level case and read back every pfet."""
    out = tmp_path / "dose.alter"
    code, found = run_dose(CASES / "dose_hierarchy.spice", "--deck", CASES / "dose_deck.sp",
                           "--dvth", 0.175, "--mu", 0.75, "--block", "--out", out)
    assert code == 0
    assert found == {"dose_pfets_altered": 5, "dose_pfets_in_netlist": 5}

    deck = "\n".join(["* dose hierarchy check", kit.header("tt"),
                      f".include {CASES / 'dose_hierarchy.spice'}",
                      "vdd vdd 0 1.8", "xdut vdd a b c core", f".include {out}",
                      ".control", "op", ".endc", ".end", ""])
    log = kit.run(deck, tmp_path, "hierarchy")
    assert kit.values(log)["dose_pfets_confirmed"] == 5


# Known answer on one pfet at ss

def test_dose_known_answer(tmp_path):
    """Measure the threshold shift and the mobility ratio of a lone pfet_01v8 at ss.

    At ss the kit gives this device (W=5, L=0.5) its own delvto of about
    -13.7 mV, so a step that replaced delvto instead of adding to it would
    shift the threshold by about 161 mV and miss the 5 mV window.
    """
    width, length = 5.0, 0.5
    variants = {"base": None, "shift": (0.175, 1.0), "mobility": (0.0, 0.75),
                "dose": (0.175, 0.75), "null": (0.0, 1.0), "replace": None}
    probe = (f".subckt probe d g s\n"
             f"X1 d g s s sky130_fd_pr__pfet_01v8 w={width} l={length} "
             f"ad={width * 0.29:.3f} as={width * 0.29:.3f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}\n"
             f".ends\n")
    devices = "\n".join(f"x{name} d{name} g s probe\nv{name} d{name} 0 1.7" for name in variants)

    # Alter each variant with the dose step's own lines
    control = [f"let kit_delvto = {dose.device('xbase.x1')}[delvto]", "echo kit_delvto = $&kit_delvto"]
    for name, setting in variants.items():
        if setting:
            control += dose.alter_lines([f"x{name}.x1"], *setting)
    control.append(f"alter {dose.device('xreplace.x1')}[delvto] = -0.175")
    currents = " ".join(f"i(v{name})" for name in variants)
    deck = "\n".join(["* dose known answer", kit.header("ss"), ".temp 27", probe, devices,
                      "vs s 0 1.8", "vg g 0 1.8", ".control", *control,
                      "dc vg 1.8 0 -0.005", f"write dose.raw {currents}", ".endc", ".end", ""])
    print("running the lone pfet at ss with |Vds| = 0.1 V")
    log = kit.run(deck, tmp_path, "known")
    assert len(re.findall(r"(?m)^dose_pfets_confirmed = 1\.0+e\+00$", log)) == 4
    kit_delvto = kit.values(log)["kit_delvto"]
    print(f"kit delvto at ss = {kit_delvto * 1e3:.2f} mV")
    assert kit_delvto < -0.008

    # Find the constant-current threshold at 100 nA times W/L
    plot = measure.read_raw(tmp_path / "dose.raw")
    source_gate = 1.8 - measure.scale(plot)
    order = np.argsort(source_gate)
    threshold = {}
    for name in variants:
        current = np.abs(plot[f"i(v{name})"])[order]
        threshold[name] = measure.crossing(source_gate[order], np.log(current), np.log(100e-9 * width / length))
    shift = threshold["shift"] - threshold["base"]
    replaced = threshold["replace"] - threshold["base"]
    print(f"threshold {threshold['base']:.4f} V, shift {shift * 1e3:.1f} mV, "
          f"replaced instead of added {replaced * 1e3:.1f} mV, full dose {(threshold['dose'] - threshold['base']) * 1e3:.1f} mV")
    assert shift == pytest.approx(0.175, abs=0.005)
    assert abs(replaced - 0.175) > 0.005

    # Compare strong-inversion currents at |Vgs| = 1.8 V
    top = np.argmax(source_gate)
    ratio = plot["i(vmobility)"][top] / plot["i(vbase)"][top]
    print(f"mobility current ratio {ratio:.4f} at |Vgs| = 1.8 V, |Vds| = 0.1 V")
    assert ratio == pytest.approx(0.75, rel=0.04)

    # Check that a zero dose changes nothing
    assert np.allclose(plot["i(vnull)"], plot["i(vbase)"], rtol=1e-9, atol=1e-15)


# Extracted cells

def test_extracted_cell_counts_every_pfet(tmp_path):
    """Count the pfets of a flat cell in the form Magic writes, its shorted dummy among them."""
    subcircuits, top = dose.read([CASES / "dose_extracted.spice"], CASES / "dose_extracted_deck.sp")
    paths = dose.pfet_paths(subcircuits, top)
    print(f"pfets found: {sorted(paths)}")
    assert sorted(paths) == sorted(f"{side}.x{index}" for side in ("xleft", "xright") for index in (1, 2, 3))
    assert dose.pfet_count(subcircuits, top) == 6

    # Run the alters in ngspice and read every pfet back
    out = tmp_path / "dose.alter"
    code, found = run_dose(CASES / "dose_extracted.spice", "--deck", CASES / "dose_extracted_deck.sp",
                           "--dvth", 0.175, "--mu", 0.75, "--block", "--out", out)
    assert code == 0
    assert found == {"dose_pfets_altered": 6, "dose_pfets_in_netlist": 6}
    deck = "\n".join(["* dose extracted check", kit.header("tt"), f".include {CASES / 'dose_extracted.spice'}",
                      "vdd vdd 0 1.8", "ven en 0 1.8", "xleft vdd 0 en a bias_cell", "xright vdd 0 en b bias_cell",
                      f".include {out}", ".control", "op", ".endc", ".end", ""])
    log = kit.run(deck, tmp_path, "extracted")
    assert kit.values(log)["dose_pfets_confirmed"] == 6
