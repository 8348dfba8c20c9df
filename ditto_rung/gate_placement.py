# Gate-line driver placement

from ditto_rung.row_placement import RowPlacement

# Resistor segments in each row, the row as wide as two sink stacks
SEGMENTS_PER_ROW = 2

# Sink stacks in each row
STACKS_PER_ROW = 2


class GatePlacement(RowPlacement):
    """The gate-line driver in rows of shift segments, the replica row, the sink rows and one PMOS row."""

    SECTION = "gate"

    def __init__(self, report, layout):
        super().__init__(report, layout)
        self.stacks = self.sink_stacks()

        # Turn every other device of a stack, counted from its foot, so that a net between two
        # devices that a tie parts still lies in one channel
        self.turned = {name for stack in self.stacks for name in stack[1::2]}

    def sink_stacks(self):
        """Each sink stack's devices from its foot on vss up to its top, found by their nets."""
        sinks = [self.devices[name] for name in self.names("bias")]
        found = []
        for foot in (sink for sink in sinks if sink["s"] == "vss"):
            stack = [foot]
            while True:
                above = [sink for sink in sinks if sink["s"] == stack[-1]["d"] and sink not in stack]
                if len(above) != 1:
                    break
                stack.append(above[0])
            found.append([sink["name"] for sink in stack])
        return found

    def source_up(self, name):
        return name in self.turned

    def rows(self):
        resistors = self.names("resistor")
        dummies = self.names("dummy", "replicadummy")
        copies = [name for name in self.names("source") if name != "source_diode"]
        half = len(copies) // 2

        # Stack the shift segments in order, so that neighbours share a head's net
        found = [("resistor", resistors[k:k + SEGMENTS_PER_ROW]) for k in range(0, len(resistors), SEGMENTS_PER_ROW)]

        # Put the replica between its dummies, the amplifier's inputs and the NMOS switches beside them
        found.append(("nmos", [*dummies[:len(dummies) // 2], "replica", *dummies[len(dummies) // 2:],
                               "input_line", "input_level", "clamp", "invert_n"]))

        # Lay the sink stacks side by side
        for k in range(0, len(self.stacks), STACKS_PER_ROW):
            found.append(("nmos", [name for stack in self.stacks[k:k + STACKS_PER_ROW] for name in stack]))

        # Centre the source mirror on its diode, then the loads, the pass device and the PMOS switches
        found.append(("pmos", [*copies[:half], "source_diode", *copies[half:], "load_diode", "load_out", "pass",
                               "bias_off", "drive_off", "invert_p"]))
        return found
