"""Run lclayout (PyPI ``lclayout``) in its own venv, ``.venv-lclayout/``.

lclayout needs ``klayout==0.28.17.post1`` and our project venv has klayout 0.30, so it
runs as a subprocess. Its input is our hand-written CDL with the kit's model names
mapped to ``nmos``/``pmos`` (lclayout takes the transistor type from the model name's
first letter); its output is a raw GDS that :mod:`.post` completes.
"""
from __future__ import annotations

import os
import platform
import re
import shutil
from pathlib import Path

from ..verify.netlist import top_subckt
from ..verify.tools import ToolError, run

# z3's rlimit (SCARP_Z3_RLIMIT): its deterministic resource count per solver call, the same
# on any machine at any load
_MAIN = ("import os, sys, z3; z3.set_param('rlimit', int(os.environ['SCARP_Z3_RLIMIT'])); "
         "from lclayout.standalone import main; sys.argv[0] = 'lclayout'; sys.exit(main())")
#: z3 resource count per solver call of one lclayout attempt (the smt placer; meta placements
#: call no solver). Measured here at attempt 0: scarp_inv_8 33,558,455 (one less fails),
#: scarp_predrv_1 3,937,166; about 9x the largest, as the 90 CPU-seconds it replaces were.
RLIMIT = 300_000_000
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def repo_root() -> Path:
    return Path(__file__).resolve().parents[3]


def venv_python() -> Path:
    v = os.environ.get("SCARP_LCLAYOUT_VENV")
    return Path(v) / "bin" / "python" if v else repo_root() / ".venv-lclayout" / "bin" / "python"


def tech_file() -> Path:
    return repo_root() / "tech" / "sg13g2_lclayout.py"


def lclayout_netlist(cdl: Path, top: str, out: Path) -> Path:
    """Our CDL subcircuit as lclayout reads it: M devices, nmos/pmos, w and l only."""
    sc = top_subckt(cdl, top)
    lines = [f"* {top}: from {cdl.name} for lclayout (models mapped to nmos/pmos)",
             f".SUBCKT {top} {' '.join(sc.pins)}"]
    for d in sc.devices:
        if d.model not in MODELS:
            raise ToolError(f"{cdl}: device {d.name} has model {d.model!r}; lclayout pieces use only "
                            f"{', '.join(MODELS)}")
        if d.params.get("m", "1") != "1" or d.params.get("ng", "1") != "1":
            raise ToolError(f"{cdl}: device {d.name} has m or ng other than 1; write each finger "
                            f"as its own M device (lclayout does not fold)")
        name = d.name if d.name[0].upper() == "M" else "M" + d.name
        lines.append(f"{name} {' '.join(d.nodes)} {MODELS[d.model]} w={d.params['w']} l={d.params['l']}")
    lines.append(".ENDS")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def run_lclayout(cdl: Path, top: str, work: Path, placer: str = "meta", rlimit: int = RLIMIT,
                 attempt: int = 0) -> Path:
    """lclayout on one cell; returns its raw GDS (``work/<top>.gds``). Its limits are counts,
    never seconds: ``rlimit`` bounds each z3 call (the smt placer), lclayout's own counts bound
    the rest (Euler tours found, router iterations), so the attempt that wins does not
    depend on the machine or its load."""
    py = venv_python()
    if not py.is_file():
        raise ToolError(f"{py}: lclayout venv missing; run `make setup` (it builds .venv-lclayout)")
    if work.exists():
        shutil.rmtree(work)
    (work / "out").mkdir(parents=True)
    net = lclayout_netlist(cdl, top, work / f"{top}_lclayout.sp")
    log = work / "lclayout.log"
    # lclayout also orders objects by identity (memory address): with address-space
    # randomisation off (setarch -R) the addresses, and so its result, repeat from run to run
    prefix = ["setarch", platform.machine(), "-R"] if shutil.which("setarch") else []
    rc = run(prefix + [str(py), "-c", _MAIN, "--cell", top, "--netlist", str(net),
              "--tech", str(tech_file()), "--output-dir", str(work / "out"), "--placer", placer],
             log, cwd=work,
             env={"SCARP_Z3_RLIMIT": str(int(rlimit)), "SCARPSHIFT_SRC": str(repo_root() / "src"), "PYTHONPATH": "",
                  # lclayout walks sets of net names: a fixed hash seed makes its result repeatable
                  "PYTHONHASHSEED": "0",
                  # a different (but fixed) environment size per attempt moves the addresses,
                  # so a retry is a different, still repeatable, placement
                  "SCARP_LCLAYOUT_ATTEMPT": "x" * (256 * attempt)})
    gds = work / "out" / f"{top}.gds"
    if rc != 0 or not gds.is_file():
        text = log.read_text(errors="replace")
        err = re.findall(r"(?m)^.*(?:ERROR|Error|Exception).*$", text)
        raise ToolError(f"{log}: lclayout failed for {top} ({err[-1].strip()[:160] if err else f'exit {rc}'}; "
                        f"z3 rlimit {int(rlimit)})")
    return gds
