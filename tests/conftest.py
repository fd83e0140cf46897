import pytest

from scarpshift import cells, flow


@pytest.fixture(scope="session")
def results():
    """Every discovered cell through every step, side by side (as `scarp run`)."""
    names = [c.name for c in cells.discover()]
    assert names, "no cells discovered under cells/"
    return {r.cell: r for r in flow.run_all(names)}
