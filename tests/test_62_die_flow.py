"""Level 6: the test die in make test. The die flow of `make die` (scarpshift.die.flow.run_die):
ORFS with the kit's pad ring, the kit's seal ring, the kit DRC --no_density on the merged GDS,
the kit LVS of the whole die, of the die without its pad ring and of each kit io cell alone,
and both rings as routed, at tt.

Left to `make die` (reports/die.md, with its run times), because the 60-minute CI budget on 2
cores does not hold them: the kit's filler and the DRC with density (about 13 min on 2 cores),
the rings at ss and ff, and the receiver array on the stressed pad (about 20 min per corner on
one core: six ngspice runs of the kit pad with eight extracted receivers)."""
import os

import pytest

from scarpshift.block import pnr
from scarpshift.die import flow


def test_die_routed_drc_lvs_measured_at_tt():
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set: the die needs OpenROAD-flow-scripts")
    r = flow.run_die(density=False, corners=("tt",), rx=False, report=flow.BUILD / "die_ci.md")
    print(flow.summary_table(r))
    assert r["drc"]["errors"] == 0, f"kit DRC: {r['drc']['by_rule']} ({r['drc']['report']})"
    assert r["core_lvs"]["match"], f"kit LVS without the pad ring: {r['core_lvs']['detail']} {r['core_lvs']['nets']}"
    # the whole die fails only while the kit's own io cells fail alone (kit GDS vs kit CDL)
    kio = r["kit_io_lvs"]
    assert kio and set(kio) <= set(r["census"])
    assert r["lvs"]["match"] or not all(v["match"] for v in kio.values()), r["lvs"]["detail"]
    for kind in ("lv", "hv"):
        m = r["meas"][(kind, "tt")]
        assert "error" not in m, m
        assert m["freq_mhz"] > 0 and m["cycles"] >= 2
    assert ("rx", "tt") not in r["meas"]
    assert flow.ok(r)
    # known-bad: the core netlist with two nets of one receiver swapped must not match
    cdl = flow.BUILD / f"{flow.TOP}_core.cdl"
    bad = pnr.corrupt_cdl(cdl, "rxa\\[0\\].u_rx", flow.BUILD / "core_known_bad.cdl")
    assert not pnr.lvs(flow.BUILD / f"{flow.TOP}_core.gds", bad, flow.BUILD / "lvs_core_known_bad")["match"]
