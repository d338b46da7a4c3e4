import ast
import operator
from pathlib import Path

LANE_BENCH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.FloorDiv: operator.floordiv, ast.USub: operator.neg}


def value_of(node, known):
    """A literal, or arithmetic on literals and constants set above it."""
    if isinstance(node, ast.Name):
        if node.id not in known:
            raise LookupError(f"benches/lane.py uses {node.id} before it sets it")
        return known[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](value_of(node.left, known), value_of(node.right, known))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](value_of(node.operand, known))
    if isinstance(node, ast.Tuple):
        return tuple(value_of(item, known) for item in node.elts)
    if isinstance(node, ast.List):
        return [value_of(item, known) for item in node.elts]
    return ast.literal_eval(node)


def lane_setting(name):
    """A constant of the lane bench, read from its source so that other benches and plots match it."""
    tree = ast.parse(LANE_BENCH.read_text())
    known = {}
    for node in tree.body:
        if not isinstance(node, ast.Assign) or len(node.targets) != 1 or not isinstance(node.targets[0], ast.Name):
            continue
        target = node.targets[0].id
        if target == name:
            return value_of(node.value, known)
        try:
            known[target] = value_of(node.value, known)
        except (LookupError, ValueError, TypeError, SyntaxError):
            pass
    raise LookupError(f"benches/lane.py sets no {name}")
