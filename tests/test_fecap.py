"""Landau-Khalatnikov ferroelectric capacitor model against its stated parameters."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "build" / "osdi" / "fecap.osdi"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")

PR_UC_CM2 = 10.0
VC_V = 0.8


def simulate(deck, corner="tt"):
    """Runs a deck through scripts/spice and returns its printed figures."""
    assert MODEL.is_file(), f"compiled model missing: {MODEL} (openvaf circuits/fecap.va)"
    result = subprocess.run(
        [str(ROOT / "scripts" / "spice"), str(deck), corner],
        capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.replace("\r", "\n").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    assert not missing, f"figures not printed: {missing}"
    return [figures[name] for name in names]


def test_loop_pr_and_vc():
    pr, vc = need(simulate(ROOT / "benches" / "fe_loop.sp"), "pr_uc_cm2", "vc_v")
    assert abs(pr - PR_UC_CM2) <= 0.05 * PR_UC_CM2
    assert abs(vc - VC_V) <= 0.05 * VC_V


def test_fatigue_leaves_sixty_percent_of_pr(tmp_path):
    bench = (ROOT / "benches" / "fe_loop.sp").read_text()
    assert ".param fatigue = 0\n" in bench
    deck = tmp_path / "fe_loop_fatigue.sp"
    deck.write_text(bench.replace(".param fatigue = 0\n", ".param fatigue = 0.4\n"))
    pr, vc = need(simulate(deck), "pr_uc_cm2", "vc_v")
    assert abs(pr - 0.6 * PR_UC_CM2) <= 0.05 * 0.6 * PR_UC_CM2
    assert abs(vc - VC_V) <= 0.05 * VC_V


def test_stated_polarization_holds_from_dc():
    figures = simulate(CASES / "fecap_dc.sp")
    up_op, down_op, up_end, down_end = need(
        figures, "p_up_op", "p_down_op", "p_up_end", "p_down_end")
    assert abs(up_op - 1.0) < 1e-3 and abs(down_op + 1.0) < 1e-3
    assert abs(up_end - 1.0) < 1e-3 and abs(down_end + 1.0) < 1e-3


def test_read_after_dc_separates_the_states():
    figures = simulate(CASES / "fecap_read.sp")
    one, zero, one_before, zero_before = need(
        figures, "v_one", "v_zero", "v_one_before", "v_zero_before")
    # Both lines sit together until the plate step, then the switching cell (p0 = -1) gives V1.
    assert abs(one_before - zero_before) < 0.01
    assert one - zero > 0.6
    assert 1.2 < one < 1.8
    assert 0.3 < zero < 0.9
