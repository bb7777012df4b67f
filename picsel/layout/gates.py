from . import tech
from .frame import row_cell

N_ROW = (0.48, 1.12)
P_ROW = (2.06, 3.04)
HALF_PITCH = 0.255        # contact column to gate centre
SHORT_CONTACT = (0.55, 0.71)   # lone contact of a VSS column that a Metal1 jog passes over
JOG = {"low": (0.94, 1.10), "high": (1.10, 1.26)}
INPUT_Y = 1.60            # poly contact centre of every input
CONTACT_OFFSET = 0.11     # poly contact centre beside its gate
INPUT_PAD = (1.45, 1.75)
OUTPUT_PAD = (2.40, 2.70)


class Part:
    """One gate of a composed cell, in a row frame of its own so that it abuts the latches. Contact columns sit
    at even steps of HALF_PITCH from x0 and gates at odd ones, and every pin is a Metal1 pad that holds a Via1."""

    def __init__(self, name, sites, x0, gates):
        self.cell = row_cell(name, sites)
        self.x0 = x0
        self.inputs = gates
        half = tech.CNT / 2 + tech.CNT_ACT_ENC
        for bottom, top in (N_ROW, P_ROW):
            self.cell.rect("Activ", x0 - half, bottom, self.column(len(gates)) + half, top)
        for index in range(len(gates)):
            self.cell.gate(self.gate_x(index), N_ROW[0] - tech.POLY_ENDCAP, P_ROW[1] + tech.POLY_ENDCAP)

    def column(self, index):
        return round(self.x0 + 2 * index * HALF_PITCH, 3)

    def gate_x(self, index):
        return round(self.x0 + (2 * index + 1) * HALF_PITCH, 3)

    def contacts(self, index, row, short=False):
        """Contacts of a column over the N or P row; returns the Metal1 span that covers them."""
        bottom, top = SHORT_CONTACT if short else (row[0] + tech.CNT_ACT_ENC, row[1] - tech.CNT_ACT_ENC)
        return self.cell.strap_span(self.cell.contact_column(self.column(index), bottom, top))

    def to_rail(self, index, span, rail):
        x = self.column(index)
        if rail == "VSS":
            self.cell.strap(x, -tech.RAIL_HALF, span[1])
        else:
            self.cell.strap(x, span[0], tech.ROW_HEIGHT + tech.RAIL_HALF)

    def input(self, index, pad, side):
        """Poly contact on side (+1 right, -1 left) of gate index, under a Metal1 pad (x1, x2) that holds a Via1."""
        gate = self.gate_x(index)
        contact_x = round(gate + side * CONTACT_OFFSET, 3)
        self.cell.gate_contact(gate, contact_x, INPUT_Y)
        self.cell.pin(self.inputs[index], pad[0], INPUT_PAD[0], pad[1], INPUT_PAD[1], label_at=(contact_x, INPUT_Y))

    def output_pad(self, x1, x2, label_x):
        self.cell.pin("Y", x1, OUTPUT_PAD[0], x2, OUTPUT_PAD[1], label_at=(label_x, sum(OUTPUT_PAD) / 2))


def nor3(name="picsel_part_nor3", sites=5, x0=0.435):
    """Y = !(A | B | C): parallel NMOS with Y, VSS, Y, VSS columns; series PMOS from VDD on the right."""
    part = Part(name, sites, x0, ["A", "B", "C"])
    cell, half = part.cell, tech.CNT / 2

    y_left = part.contacts(0, N_ROW)
    y_left_p = part.contacts(0, P_ROW)
    part.to_rail(1, part.contacts(1, N_ROW, short=True), "VSS")
    y_right = part.contacts(2, N_ROW)
    part.to_rail(3, part.contacts(3, N_ROW), "VSS")
    part.to_rail(3, part.contacts(3, P_ROW), "VDD")

    # OUTPUT
    # The jog joins both NMOS drains over the lone VSS contact between them.
    x_left, x_right = part.column(0), part.column(2)
    cell.strap(x_left, y_left[0], y_left_p[1])
    cell.strap(x_right, y_right[0], y_right[1])
    cell.m1(x_left - half, JOG["low"][0], x_right + half, JOG["low"][1])
    part.output_pad(round(x_left - 0.20, 3), x_left + half, x_left)

    # INPUTS
    for index, (left, right) in enumerate(((0.26, 0.59), (0.77, 1.10), (1.28, 1.61))):
        part.input(index, (round(x0 + left, 3), round(x0 + right, 3)), +1)
    return cell


def nand2(name="picsel_part_nand2", sites=4, x0=0.45):
    """Y = !(A & B): series NMOS from VSS on the left, parallel PMOS with VDD, Y, VDD columns."""
    part = Part(name, sites, x0, ["A", "B"])
    cell, half = part.cell, tech.CNT / 2

    part.to_rail(0, part.contacts(0, N_ROW), "VSS")
    part.to_rail(0, part.contacts(0, P_ROW), "VDD")
    y_p = part.contacts(1, P_ROW)
    y_n = part.contacts(2, N_ROW)
    part.to_rail(2, part.contacts(2, P_ROW), "VDD")

    # OUTPUT
    x_p, x_n = part.column(1), part.column(2)
    cell.strap(x_p, JOG["high"][0], y_p[1])
    cell.strap(x_n, y_n[0], JOG["high"][1])
    cell.m1(x_p - half, JOG["high"][0], x_n + half, JOG["high"][1])
    part.output_pad(round(x0 + 0.26, 3), round(x0 + 0.76, 3), x_p)

    # INPUTS
    part.input(0, (round(x0 - 0.20, 3), round(x_p - half - tech.M1_SPACE, 3)), -1)
    part.input(1, (round(x_p + half + tech.M1_SPACE, 3), round(x_n + 0.23, 3)), +1)
    return cell


def inv(name="picsel_part_inv", sites=3, x0=0.465):
    """Y = !A."""
    part = Part(name, sites, x0, ["A"])
    cell, half = part.cell, tech.CNT / 2

    part.to_rail(0, part.contacts(0, N_ROW), "VSS")
    part.to_rail(0, part.contacts(0, P_ROW), "VDD")
    y_n = part.contacts(1, N_ROW)
    y_p = part.contacts(1, P_ROW)

    # OUTPUT
    x_y = part.column(1)
    cell.strap(x_y, y_n[0], y_p[1])
    part.output_pad(round(x0 + 0.26, 3), round(x0 + 0.76, 3), x_y)

    # INPUTS
    part.input(0, (round(x0 - 0.20, 3), round(x_y - half - tech.M1_SPACE, 3)), -1)
    return cell
