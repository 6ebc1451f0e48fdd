import ast
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

FOLDER = Path(__file__).parent / "topologies"
SIZE_RULES = {"gm_id": ("l", "gm_id", "current", "vds"), "diode": ("vgs", "current", "l"),
              "narrow_diode": ("vgs",), "given": ("w", "l", "current"), "copy": ("of",)}
NOISE_ROLES = ("signal", "booster", "quiet")
NODE_RULES = ("diode", "source", "gate", "held", "resistor")
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")
FUNCTIONS = ("vgs", "carries")  # V_GS of a sized group; current of the group being sized


class TopologyError(ValueError):
    pass


@dataclass
class GroupSpec:
    name: str
    device: str
    nets: list
    size: dict
    current: str
    noise: str
    check: bool = False


@dataclass
class ResistorSpec:
    name: str
    nets: list   # (top, bottom) of each side's resistor
    value: str   # ohms, read at sizing
    current: str  # the group whose current flows from top to bottom at a corner


@dataclass
class Topology:
    name: str
    ports: list
    search: list
    supply: list
    parameters: dict
    held: dict
    output: dict
    booster: dict
    capacitors: dict
    groups: dict
    nodes: dict
    other_side: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)

    def devices_on(self, node, side=0):
        """(group, terminal) of every device of one side with a terminal on node; terminal is
        'drain', 'gate', 'source' or 'body'."""
        out = []
        for group in self.groups.values():
            nets = group.nets[min(side, len(group.nets) - 1)]
            for terminal, net in zip(("drain", "gate", "source", "body"), nets):
                if net == node:
                    out.append((group.name, terminal))
        return out


# EXPRESSIONS
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def parse(text, where):
    if not isinstance(text, str):
        raise TopologyError(f"{where}: an expression must be a string, not {text!r}")
    try:
        tree = ast.parse(text, mode="eval").body
    except SyntaxError:
        raise TopologyError(f"{where}: cannot read the expression '{text}'") from None
    for node in ast.walk(tree):
        allowed = (ast.BinOp, ast.UnaryOp, ast.USub, ast.Constant, ast.Name, ast.Attribute, ast.Call, ast.Load,
                   *OPERATORS)
        if not isinstance(node, allowed) or isinstance(node, ast.Constant) and not isinstance(node.value, (int, float)):
            raise TopologyError(f"{where}: '{text}' holds something other than numbers, names, + - * / and calls")
        if isinstance(node, ast.Call) and (not isinstance(node.func, ast.Name) or node.keywords
                                           or node.func.id not in FUNCTIONS):
            raise TopologyError(f"{where}: '{text}' calls something other than {' or '.join(FUNCTIONS)}")
    return tree


def value(text, names, functions=None, where="expression"):
    """The expression's value; names(dotted) gives a name's value, functions a call's."""
    functions = functions or {}

    def walk(node):
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.BinOp):
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp):
            return -walk(node.operand)
        if isinstance(node, ast.Call):
            if node.func.id not in functions:
                raise TopologyError(f"{where}: no function '{node.func.id}' here")
            return functions[node.func.id](*[walk(arg) for arg in node.args])
        return names(dotted(node))

    try:
        result = walk(parse(text, where))
    except (TypeError, ZeroDivisionError) as error:
        raise TopologyError(f"{where}: '{text}' cannot be evaluated: {error}") from None
    if isinstance(result, bool) or not isinstance(result, (int, float)):
        raise TopologyError(f"{where}: '{text}' is not a number")
    return float(result)


def dotted(node):
    if isinstance(node, ast.Name):
        return node.id
    return f"{dotted(node.value)}.{node.attr}"


# LOADING
def load(name):
    path = Path(name) if str(name).endswith(".toml") else FOLDER / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        known = ", ".join(sorted(p.stem for p in FOLDER.glob("*.toml")))
        raise TopologyError(f"no topology '{name}'; topologies are {known}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TopologyError(f"{path} is not a readable topology: {error}") from None
    return build(path.stem, data, str(path))


def build(name, data, where):
    def need(key, kind):
        if not isinstance(data.get(key), kind):
            raise TopologyError(f"{where}: '{key}' is missing or not a {kind.__name__}")
        return data[key]

    known = {"ports", "search", "supply", "parameters", "held", "output", "booster", "capacitor", "group", "node",
             "resistor"}
    for key in data:
        if key not in known:
            raise TopologyError(f"{where}: unknown key '{key}'")
    ports = need("ports", list)
    groups = {}
    for group_name, body in need("group", dict).items():
        at = f"{where}: group {group_name}"
        for key in body:
            if key not in ("device", "nets", "size", "current", "noise", "check"):
                raise TopologyError(f"{at}: unknown key '{key}'")
        if body.get("device") not in DEVICES:
            raise TopologyError(f"{at}: device is missing or not one of {', '.join(DEVICES)}")
        nets = body.get("nets")
        if not isinstance(nets, list) or len(nets) not in (1, 2) or not all(
                isinstance(n, list) and len(n) == 4 and all(isinstance(x, str) for x in n) for n in nets):
            raise TopologyError(f"{at}: nets must be one or two lists of (drain, gate, source, body)")
        size = body.get("size")
        if not isinstance(size, dict) or size.get("rule") not in SIZE_RULES:
            raise TopologyError(f"{at}: size.rule is missing or not one of {', '.join(SIZE_RULES)}")
        missing = [k for k in SIZE_RULES[size["rule"]] if k not in size]
        if missing:
            raise TopologyError(f"{at}: size rule {size['rule']} needs {', '.join(missing)}")
        for key, text in size.items():
            if key not in ("rule", "of"):
                parse(text, f"{at}: size.{key}")
        if body.get("noise") not in NOISE_ROLES:
            raise TopologyError(f"{at}: noise is missing or not one of {', '.join(NOISE_ROLES)}")
        current = body.get("current")
        if current != "mirror":
            parse(current, f"{at}: current")
        groups[group_name] = GroupSpec(group_name, body["device"], nets, size, current, body["noise"],
                                       bool(body.get("check", False)))
    for group in groups.values():
        if group.size["rule"] == "copy" and group.size["of"] not in groups:
            raise TopologyError(f"{where}: group {group.name} copies '{group.size['of']}', which is no group")
    if "input" not in groups:
        raise TopologyError(f"{where}: no group 'input', the pair")

    resistors = {}
    for resistor, body in data.get("resistor", {}).items():
        at = f"{where}: resistor {resistor}"
        nets = body.get("nets")
        if set(body) != {"nets", "value", "current"} or not isinstance(nets, list) or len(nets) not in (1, 2) \
                or not all(isinstance(n, list) and len(n) == 2 and all(isinstance(x, str) for x in n) for n in nets):
            raise TopologyError(f"{at}: needs nets (top, bottom of each side), value and current")
        parse(body["value"], f"{at}: value")
        if body["current"] not in groups:
            raise TopologyError(f"{at}: carries the current of '{body['current']}', which is no group")
        resistors[resistor] = ResistorSpec(resistor, nets, body["value"], body["current"])

    # the second side's nets pair with the first's
    other = {}
    for group in [*groups.values(), *resistors.values()]:
        if len(group.nets) == 2:
            for a, b in zip(*group.nets):
                if other.get(b, a) != a:
                    raise TopologyError(f"{where}: net {b} pairs with both {other[b]} and {a}")
                other[b] = a
    nets = {n for g in [*groups.values(), *resistors.values()] for side in g.nets for n in side}

    nodes = {}
    for node, body in data.get("node", {}).items():
        rules = [r for r in NODE_RULES if r in body]
        if len(rules) != 1 or set(body) - {*NODE_RULES, "guess"}:
            raise TopologyError(f"{where}: node {node} needs exactly one of {', '.join(NODE_RULES)} (and a guess)")
        target = body[rules[0]]
        if rules[0] == "held":
            if target not in data.get("node", {}) and target not in data.get("held", {}):
                raise TopologyError(f"{where}: node {node} is held at '{target}', which is no node")
        elif rules[0] == "resistor":
            if target not in resistors or resistors[target].nets[0][0] != node:
                raise TopologyError(f"{where}: node {node} is not the top of a resistor '{target}'")
        elif target not in groups:
            raise TopologyError(f"{where}: node {node} names the group '{target}', which does not exist")
        if "guess" in body:
            parse(body["guess"], f"{where}: node {node} guess")
        nodes[node] = dict(body, rule=rules[0], of=target)
    held = need("held", dict)
    for node, text in held.items():
        parse(text, f"{where}: held {node}")
    solved = set(nodes) | set(held) | {"vdd"}
    unsolved = sorted(n for n in nets if n not in solved and other.get(n, n) == n)
    if unsolved:
        raise TopologyError(f"{where}: no rule for the nodes {', '.join(unsolved)}")

    output = need("output", dict)
    if not isinstance(output.get("nodes"), list) or not output["nodes"] or output.get("fold") not in nets:
        raise TopologyError(f"{where}: output needs its nodes and the fold node")
    capacitors = data.get("capacitor", {})
    for cap, body in capacitors.items():
        if not isinstance(body.get("nets"), list) or not isinstance(body.get("unit"), (int, float)):
            raise TopologyError(f"{where}: capacitor {cap} needs nets and a unit")
        parse(body.get("value"), f"{where}: capacitor {cap} value")
    booster = data.get("booster", {})
    if booster and (booster.get("input") not in groups or booster.get("output") not in nets
                    or booster.get("compensation") not in capacitors):
        raise TopologyError(f"{where}: booster needs its input group, output node and compensation capacitor")
    for text in data.get("supply", []):
        parse(text, f"{where}: supply")
    return Topology(name, ports, list(data.get("search", [])), list(data.get("supply", [])),
                    dict(data.get("parameters", {})), held, output, booster, capacitors, groups, nodes, other,
                    resistors)
