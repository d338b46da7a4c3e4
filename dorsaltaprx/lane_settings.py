import ast
from pathlib import Path

LANE_BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"


def lane_setting(name):
    """A constant of the lane bench, read from its source so that other benches and plots match it."""
    tree = ast.parse(LANE_BENCH.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            return ast.literal_eval(node.value)
    raise LookupError(f"benches/lane.py sets no {name}")
