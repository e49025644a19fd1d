# ----------------------------------------------------------------------------
# test_capacitance.py  wiring capacitance balance on small netlists
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from railbuffer import capacitance  # noqa: E402


def netlist(dn1="10f", dn2="10f", dp1="20f", dp2="20f", inn="5f", inp="5f", extra=""):
    return f"""* extracted
.subckt input_pairs VDD VSS INP INN IBN IBP DN1 DN2 DP1 DP2 NS PS
X0 DN1 INN NS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
Cw0 DN1 VSS {dn1}
Cw1 DN2 VSS {dn2}
Cw2 DP1 VDD {dp1}
Cw3 DP2 VDD {dp2}
Cw4 INN NS {inn}
Cw5 INP NS {inp}
{extra}.ends
"""


# ============================================================================
# Reading
# ============================================================================

@pytest.mark.parametrize("text, farad", [
    ("1.5f", 1.5e-15), ("1.5e-15", 1.5e-15), ("2p", 2e-12), ("3.3fF", 3.3e-15), ("0", 0.0),
])
def test_values_with_suffixes(text, farad):
    assert capacitance.value(text) == pytest.approx(farad, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.5x", "nan", "1..5f"])
def test_garbled_value_fails(text):
    with pytest.raises(ValueError):
        capacitance.value(text)


def test_coupling_counts_on_both_nets():
    found = capacitance.totals(netlist(extra="Cw6 DN1 DN2 4f\nCw7 DN1\n+ NS 1e-15\n"))
    assert found["DN1"] == pytest.approx(15e-15)
    assert found["DN2"] == pytest.approx(14e-15)
    assert found["NS"] == pytest.approx(11e-15)


def test_other_subcircuits_are_ignored():
    text = ".subckt other A B\nC0 DN1 VSS 100f\n.ends\n" + netlist()
    assert capacitance.totals(text)["DN1"] == pytest.approx(10e-15)


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        capacitance.totals(netlist().replace("input_pairs", "other"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="no complete subcircuit"):
        capacitance.totals(netlist().replace(".ends", ""))


def test_capacitor_without_value_fails():
    with pytest.raises(ValueError, match="without a value"):
        capacitance.totals(netlist(extra="Cw6 DN1 DN2\n"))


# ============================================================================
# Balance
# ============================================================================

def test_equal_nets_pass():
    result = capacitance.balance(capacitance.totals(netlist()))
    assert result["capacitance_mismatch_pct"] == 0.0


@pytest.mark.parametrize("first, second", [("10f", "12.5f"), ("12.5f", "10f")])
def test_unequal_drains_caught_in_both_orders(first, second):
    result = capacitance.balance(capacitance.totals(netlist(dn1=first, dn2=second)))
    assert result["drain_n_pct"] == pytest.approx(20.0)
    assert result["capacitance_mismatch_pct"] == pytest.approx(20.0)
    assert result["drain_p_pct"] == 0.0


@pytest.mark.parametrize("first, second", [("20f", "20.3f"), ("20.3f", "20f")])
def test_small_difference_on_p_drains(first, second):
    result = capacitance.balance(capacitance.totals(netlist(dp1=first, dp2=second)))
    assert result["drain_p_pct"] == pytest.approx(0.3 / 20.3 * 100)


@pytest.mark.parametrize("first, second", [("5f", "10f"), ("10f", "5f")])
def test_inputs_caught_in_both_orders(first, second):
    result = capacitance.balance(capacitance.totals(netlist(inn=first, inp=second)))
    assert result["input_pct"] == pytest.approx(50.0)
    assert result["capacitance_mismatch_pct"] == pytest.approx(50.0)


@pytest.mark.parametrize("net", ["DN1", "DN2", "DP1", "DP2", "INN", "INP"])
def test_missing_net_fails(net):
    text = "\n".join(line for line in netlist().splitlines()
                     if not (line.startswith("Cw") and f" {net} " in line))
    with pytest.raises(ValueError, match=net):
        capacitance.balance(capacitance.totals(text))


# ============================================================================
# Command line
# ============================================================================

def run(path):
    return subprocess.run([sys.executable, "-m", "railbuffer.capacitance", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    (tmp_path / "core.spice").write_text(netlist(dp1="19f"))
    done = run(tmp_path / "core.spice")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["dp1_ff"]) == pytest.approx(19.0)
    assert float(lines["capacitance_mismatch_pct"]) == pytest.approx(5.0)
    assert {"drain_n_pct", "drain_p_pct", "input_pct"} <= set(lines)


def test_command_fails_on_missing_file(tmp_path):
    done = run(tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "capacitance_mismatch_pct" not in done.stdout


def test_command_fails_on_missing_net(tmp_path):
    (tmp_path / "core.spice").write_text(netlist().replace("Cw5 INP NS 5f\n", ""))
    done = run(tmp_path / "core.spice")
    assert done.returncode != 0
    assert "capacitance_mismatch_pct" not in done.stdout
