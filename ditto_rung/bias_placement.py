# Reference placement

from ditto_rung.row_placement import RowPlacement


class BiasPlacement(RowPlacement):
    """The reference cell in five rows: the source resistor, the NMOS row and three PMOS rows."""

    SECTION = "reference"

    # Devices whose upper terminal is their source, so that each row's lower channel holds nets it shares
    SOURCE_UP = ("biasp", "inject", "load2")

    def source_up(self, name):
        return name in self.SOURCE_UP

    def rows(self):
        pair = self.names("pair", "pair2_")
        dummies = {prefix: self.names("dummy", prefix) for prefix in ("pairdummy", "mirrordummy", "cascodedummy")}
        outputs = self.names("output")
        cascodes = self.names("cascode")
        loads = [d["name"] for d in self.section["devices"] if d["name"].startswith("load")]

        def centred(middle, around, prefix):
            # Split the matched devices either side of the middle ones, dummies at both ends
            half = len(around) // 2
            ends = dummies[prefix]
            return [ends[0], *around[:half], *middle, *around[half:], *ends[1:]]

        return [
            ("resistor", self.names("resistor")),
            ("nmos", centred(["pair1"], pair, "pairdummy") + ["biasn", "clamp", "gateoff", *loads]),
            ("pmos", ["header", "biasp", "inject"]),
            ("pmos", centred(["mirror1", "mirror2", "sense"], outputs, "mirrordummy")),
            ("pmos", centred([], cascodes, "cascodedummy")),
        ]
