# ============================================================================
# gate_netlist.py  Reader for the Yosys gate-level netlist
# ============================================================================

import re


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tokens and expressions
# ----------------------------------------------------------------------------
TOKEN = re.compile(r"""
    \s+
  | //[^\n]*
  | /\*.*?\*/
  | (?P<escaped>\\\S+)
  | (?P<const>\d+'[bB][01xXzZ]+)
  | (?P<number>\d+)
  | (?P<word>[A-Za-z_$][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}:;,.=])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"cannot read netlist near {text[position:position + 40]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind is None:
            continue
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "word", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        kind, value = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of netlist")
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def skip_to(self, symbol):
        while self.take() != symbol:
            pass

    def range(self):
        self.take("[")
        msb = int(self.take())
        self.take(":")
        lsb = int(self.take())
        self.take("]")
        return msb, lsb


# ----------------------------------------------------------------------------
# Netlist model
# ----------------------------------------------------------------------------
class Netlist:
    def __init__(self, path):
        self.module = None
        self.ports = []          # (name, direction, msb, lsb) in declaration order
        self.widths = {}         # wire name -> (msb, lsb) or None
        self.cells = []          # (type, instance, {pin: bit or None})
        self.assigns = []        # (left bit, right bit)
        with open(path) as handle:
            self._parse(Parser(tokenize(handle.read())))
        self._resolve_aliases()

    def bits_of(self, name):
        if name not in self.widths:
            raise NetlistError(f"undeclared net {name}")
        span = self.widths[name]
        if span is None:
            return [name]
        msb, lsb = span
        step = -1 if msb >= lsb else 1
        return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]

    def port_bits(self, direction):
        """Port bits of one direction, each vector listed from its lowest index up."""
        bits = []
        for name, port_direction, msb, lsb in self.ports:
            if port_direction != direction:
                continue
            if msb is None:
                bits.append(name)
            else:
                bits.extend(f"{name}[{i}]" for i in range(min(msb, lsb), max(msb, lsb) + 1))
        return bits

    # Parsing
    def _parse(self, parser):
        while parser.peek()[0] is not None:
            if parser.take() == "module":
                if self.module is not None:
                    raise NetlistError("netlist holds more than one module")
                self.module = parser.take()
                parser.skip_to(";")
                self._parse_body(parser)
        if self.module is None:
            raise NetlistError("netlist holds no module")

    def _parse_body(self, parser):
        directions = {}
        while True:
            keyword = parser.take()
            if keyword == "endmodule":
                break
            if keyword in ("input", "output", "inout", "wire"):
                span = parser.range() if parser.peek()[1] == "[" else None
                names = [parser.take()]
                while parser.take() == ",":
                    names.append(parser.take())
                for name in names:
                    self.widths[name] = span
                    if keyword != "wire":
                        directions[name] = keyword
                        self.ports.append((name, keyword, *(span or (None, None))))
            elif keyword == "assign":
                left = self._expression(parser)
                parser.take("=")
                right = self._expression(parser)
                parser.take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of unequal widths at {left[0]}")
                self.assigns.extend(zip(left, right))
            else:
                self._parse_instance(keyword, parser)

    def _parse_instance(self, cell_type, parser):
        instance = parser.take()
        parser.take("(")
        pins = {}
        while parser.peek()[1] != ")":
            parser.take(".")
            pin = parser.take()
            parser.take("(")
            if parser.peek()[1] == ")":
                pins[pin] = None
            else:
                bits = self._expression(parser)
                if len(bits) != 1:
                    raise NetlistError(f"{instance}.{pin} connects {len(bits)} bits")
                pins[pin] = bits[0]
            parser.take(")")
            if parser.peek()[1] == ",":
                parser.take(",")
        parser.take(")")
        parser.take(";")
        self.cells.append((cell_type, instance, pins))

    def _expression(self, parser):
        kind, value = parser.peek()
        if value == "{":
            parser.take("{")
            bits = self._expression(parser)
            while parser.take() == ",":
                bits.extend(self._expression(parser))
            return bits
        if kind == "const":
            parser.take()
            raise NetlistError(f"constant {value} in netlist, tie cells expected")
        name = parser.take()
        if parser.peek()[1] == "[":
            parser.take("[")
            high = int(parser.take())
            if parser.peek()[1] == ":":
                parser.take(":")
                low = int(parser.take())
                parser.take("]")
                step = -1 if high >= low else 1
                return [f"{name}[{i}]" for i in range(high, low + step, step)]
            parser.take("]")
            return [f"{name}[{high}]"]
        return self.bits_of(name)

    # Aliases from assign statements
    def _resolve_aliases(self):
        parent = {}

        def find(bit):
            while parent.get(bit, bit) != bit:
                bit = parent[bit]
            return bit

        ports = set(self.port_bits("input") + self.port_bits("output"))
        for left, right in self.assigns:
            a, b = find(left), find(right)
            if a == b:
                continue
            if a in ports and b in ports:
                raise NetlistError(f"ports {a} and {b} are shorted")
            if a in ports:
                a, b = b, a
            parent[a] = b
        self.canonical = find
