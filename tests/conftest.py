import pytest

from scarpshift import cells, flow


@pytest.fixture(scope="session")
def results():
    """Every discovered cell through every step (as `scarp run`). A cell whose full-flow
    result `make all` recorded is reused only if its source stamp is current and its GDS and
    extracted netlist are the recorded files (scarpshift.stamp); any other cell is run."""
    names = [c.name for c in cells.discover()]
    assert names, "no cells discovered under cells/"
    return {r.cell: r for r in flow.reuse_or_run(names)}
