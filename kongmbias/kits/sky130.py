"""SkyWater SKY130 (sky130A): device names, GDS layers and the layout rules that the primitives draw to.

Lengths are in um. The rule names in the comments are those of the kit's KLayout deck (sky130A_mr.drc) or, where
that deck has no such rule, of Magic's sky130A tech file. The drawing code reads every number from here, so another
kit supplies a module with the same names.
"""

from dataclasses import dataclass

NAME = "sky130"
PDK = "sky130A"


@dataclass(frozen=True)
class Layer:
    number: int
    datatype: int


# devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
DEVICES = {"nfet": NFET, "pfet": PFET, "xhigh_po": RESISTOR}
MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# xschem: the kit's rc file, and the symbol and model attribute of each device kind. The 3-terminal MOS symbols take
# the body as an attribute, so a finger needs no body wire.
XSCHEM_RC = "sky130A/libs.tech/xschem/xschemrc"
XSCHEM_SYMBOLS = {
    "nmos": ("sky130_fd_pr/nfet3_01v8.sym", "nfet_01v8"),
    "pmos": ("sky130_fd_pr/pfet3_01v8.sym", "pfet_01v8"),
    "resistor": ("sky130_fd_pr/res_xhigh_po.sym", "res_xhigh_po"),
}

# drawing layers
DIFFUSION = Layer(65, 20)
TAP = Layer(65, 44)
NWELL = Layer(64, 20)
POLY = Layer(66, 20)
LOCAL_CONTACT = Layer(66, 44)
LOCAL_INTERCONNECT = Layer(67, 20)
METAL1_CONTACT = Layer(67, 44)
METAL1 = Layer(68, 20)
VIA1 = Layer(68, 44)
METAL2 = Layer(69, 20)
VIA2 = Layer(69, 44)
METAL3 = Layer(70, 20)
N_IMPLANT = Layer(93, 44)
P_IMPLANT = Layer(94, 20)
NITRIDE_POLY_CUT = Layer(95, 20)

# xhigh_po resistor layers: Magic reads the body as poly under URPM, the poly resistor marker and NPC
RESISTOR_IMPLANT = Layer(79, 20)
POLY_RESISTOR_MARKER = Layer(66, 13)

# pins and labels, by conductor
PIN = {
    "local_interconnect": Layer(67, 16),
    "metal1": Layer(68, 16),
    "metal2": Layer(69, 16),
    "metal3": Layer(70, 16),
}
LABEL = {
    "local_interconnect": Layer(67, 5),
    "metal1": Layer(68, 5),
    "metal2": Layer(69, 5),
    "metal3": Layer(70, 5),
}
CONDUCTOR = {
    "diffusion": DIFFUSION,
    "tap": TAP,
    "poly": POLY,
    "local_interconnect": LOCAL_INTERCONNECT,
    "metal1": METAL1,
    "metal2": METAL2,
    "metal3": METAL3,
}

GRID = 0.005  # x.1b

# diffusion and tap
DIFFUSION_WIDTH = 0.15  # difftap.1
TAP_WIDTH = 0.15  # difftap.1_c
TRANSISTOR_WIDTH = 0.42  # difftap.2
DIFFUSION_SPACING = 0.27  # difftap.3, also diffusion to tap

# poly and gates
POLY_WIDTH = 0.15  # poly.1a
GATE_LENGTH = 0.15  # poly.1a, shortest nfet_01v8 and pfet_01v8
POLY_SPACING = 0.21  # poly.2
POLY_DIFFUSION_SPACING = 0.075  # poly.4
POLY_TAP_SPACING = 0.055  # poly.5
DIFFUSION_GATE_EXTENSION = 0.25  # poly.7
GATE_ENDCAP = 0.13  # poly.8

# local contact (licon1)
LOCAL_CONTACT_SIZE = 0.17  # licon.1, licon.3
LOCAL_CONTACT_SPACING = 0.17  # licon.2
DIFFUSION_CONTACT_ENCLOSURE = 0.04  # licon.5a
DIFFUSION_CONTACT_END_ENCLOSURE = 0.06  # licon.5c
TAP_CONTACT_ENCLOSURE = 0.04  # licon.5a, taken for tap too
TAP_CONTACT_END_ENCLOSURE = 0.12  # licon.7
POLY_CONTACT_ENCLOSURE = 0.05  # licon.8
POLY_CONTACT_END_ENCLOSURE = 0.08  # licon.8a
DIFFUSION_CONTACT_GATE_SPACING = 0.055  # licon.11
POLY_CONTACT_DIFFUSION_SPACING = 0.19  # licon.14
POLY_CONTACT_P_DIFFUSION_SPACING = 0.235  # licon.9 + psdm.5a
NITRIDE_POLY_CUT_CONTACT_ENCLOSURE = 0.1  # npc around a poly licon, as Magic writes it
NITRIDE_POLY_CUT_WIDTH = 0.27  # npc.1
NITRIDE_POLY_CUT_SPACING = 0.27  # npc.2
DIFFUSION_CONTACT_NITRIDE_POLY_CUT_SPACING = 0.09  # licon.4

# local interconnect (li1)
LOCAL_INTERCONNECT_WIDTH = 0.17  # li.1
LOCAL_INTERCONNECT_SPACING = 0.17  # li.3
LOCAL_INTERCONNECT_CONTACT_END_ENCLOSURE = 0.08  # li.5
LOCAL_INTERCONNECT_AREA = 0.0561  # li.6

# metal1 contact (mcon)
METAL1_CONTACT_SIZE = 0.17  # ct.1
METAL1_CONTACT_SPACING = 0.19  # ct.2
METAL1_CONTACT_ENCLOSURE = 0.03  # m1.4
METAL1_CONTACT_END_ENCLOSURE = 0.06  # m1.5

# metal1
METAL1_WIDTH = 0.14  # m1.1
METAL1_SPACING = 0.14  # m1.2
METAL1_AREA = 0.083  # m1.6

# via1
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACING = 0.17  # via.2
METAL1_VIA1_ENCLOSURE = 0.055  # via.4a
METAL1_VIA1_END_ENCLOSURE = 0.085  # via.5a
METAL2_VIA1_ENCLOSURE = 0.055  # m2.4
METAL2_VIA1_END_ENCLOSURE = 0.085  # m2.5

# metal2
METAL2_WIDTH = 0.14  # m2.1
METAL2_SPACING = 0.14  # m2.2
METAL2_WIDE_SPACING = 0.28  # m2.3b, beside metal2 wider than WIDE_METAL
WIDE_METAL = 3.0  # m2.3b, m3.3d
METAL2_AREA = 0.0676  # m2.6

# via2
VIA2_SIZE = 0.2  # via2.1a
VIA2_SPACING = 0.2  # via2.2
METAL2_VIA2_ENCLOSURE = 0.04  # via2.4
METAL2_VIA2_END_ENCLOSURE = 0.085  # via2.5
METAL3_VIA2_ENCLOSURE = 0.065  # m3.4

# metal3
METAL3_WIDTH = 0.3  # m3.1
METAL3_SPACING = 0.3  # m3.2
METAL3_WIDE_SPACING = 0.4  # m3.3d, beside metal3 wider than WIDE_METAL
METAL3_AREA = 0.24  # m3.6

# source and drain implants (nsdm, psdm)
IMPLANT_DIFFUSION_ENCLOSURE = 0.125  # nsd.5a, psd.5a
IMPLANT_WIDTH = 0.38  # nsdm.2, psdm.2
IMPLANT_SPACING = 0.38  # nsdm.1, psdm.1

# nwell
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACING = 1.27  # nwell.2a
NWELL_P_DIFFUSION_ENCLOSURE = 0.18  # difftap.8
NWELL_N_TAP_ENCLOSURE = 0.18  # difftap.10
NWELL_N_DIFFUSION_SPACING = 0.34  # difftap.9
NWELL_P_TAP_SPACING = 0.13  # difftap.11

# xhigh_po resistor (Magic's uhrpoly)
RESISTOR_WIDTH = 0.35  # P+ poly.1a
RESISTOR_LENGTH = 0.5  # shortest body of Magic's generator
RESISTOR_CONTACT_WIDTH = 0.19  # licon.1b
RESISTOR_CONTACT_LENGTH = 2.0  # licon.1c
RESISTOR_CONTACT_SPACING = 0.52  # licon.2b with the count rule, as Magic writes it
RESISTOR_CONTACT_SIDE_ENCLOSURE = 0.08  # border that Magic keeps beside the slots
RESISTOR_CONTACT_END_ENCLOSURE = 0.08  # poly beyond the slot at the head's end, as Magic draws it
RESISTOR_TERMINAL_OVERLAP = 0.08  # Magic counts this much of the marked body as contact on each end
RESISTOR_IMPLANT_ENCLOSURE = 0.2  # rpm.3 on URPM
RESISTOR_IMPLANT_WIDTH = 1.27  # urpm.1a
RESISTOR_IMPLANT_SPACING = 0.84  # urpm.2
RESISTOR_NITRIDE_POLY_CUT_ENCLOSURE = 0.095  # Magic writes this NPC around uhrpoly
RESISTOR_P_IMPLANT_ENCLOSURE = 0.125  # Magic writes this psdm around uhrpoly
RESISTOR_SPACING = 0.21  # poly.2 between precision resistors
RESISTOR_DIFFUSION_SPACING = 0.48  # poly.9
RESISTOR_POLY_SPACING = 0.48  # poly.9

# xhigh_po model card: sheet resistance in ohm/sq with the shift of each res corner and the heads' factor there,
# the effective geometry (leff = l - 0.0592, weff = w - 0.056), each head 188.2 / (weff + 1.41) ohm, and the body's
# temperature coefficients about 25 C, tc1 = -1.47e-3 - 5e-7 * sheet and tc2 = 2.7e-6, which ngspice 45 does not
# apply
RESISTOR_SHEET = 2000.0
RESISTOR_SHEET_CORNERS = {"typical": 0.0, "high": 300.0, "low": -300.0}
RESISTOR_HEAD_CORNERS = {"typical": 1.0, "high": 1.125, "low": 0.875}
RESISTOR_LENGTH_BIAS = 0.0592
RESISTOR_WIDTH_BIAS = 0.056
RESISTOR_HEAD = (188.2, 1.41)
RESISTOR_BODY_TC = (-1.47e-3, -5e-7, 2.7e-6)
RESISTOR_TNOM = 25.0

# block assembly: the room that the block leaves between its parts
ARRAY_SPACING = 0.6  # between the extents of finger arrays in one tap ring
RING_CLEARANCE = 0.4  # from the arrays to the inner edge of their tap ring
RING_SPACING = 0.5  # between the extents of tap rings in one row, at least the implant spacing
GUARD_RING_SPACING = RESISTOR_DIFFUSION_SPACING  # resistor poly to the inner edge of its guard ring
CHANNEL_SPACING = 0.4  # from a row's extent to the nearest routing track
RAIL_WIDTH = 4.0  # VDD and VSS tracks
PIN_LENGTH = 1.0  # port pins along the block's left edge

# gm/ID tables: the corners, and the finger widths and lengths swept for each device
CORNERS = ("tt", "ss", "ff", "sf", "fs")
# Finger sizes of the tables whose BSIM4 bin fails ngspice's parameter check at some corner (such as a negative
# Pdibl2 at ff for 0.5 x 0.5 um nfet_01v8, with the corner in the comment); the sizing engine never picks them.
DIRTY_BINS = {
    "nfet": ((0.5, 0.15), (4.0, 0.15), (0.5, 0.5)),  # ff
    "pfet": ((1.0, 2.0), (1.0, 8.0), (1.0, 20.0),  # ss
             (1.0, 0.15), (2.0, 0.15), (4.0, 0.15), (0.5, 2.0)),  # ff
}
# the supply at which each corner of the specification is run
CORNER_SUPPLIES = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.8, "fs": 1.8}
TABLE_SIZES = {
    "nfet": {"widths": (0.5, 1.0, 2.0, 4.0), "lengths": (0.15, 0.5, 1.0, 2.0, 4.0, 8.0)},
    "pfet": {"widths": (0.5, 1.0, 2.0, 4.0), "lengths": (0.15, 0.5, 1.0, 2.0, 4.0, 8.0, 20.0)},
    "xhigh_po": {"widths": (1.0, 2.0, 5.0), "lengths": (1.0, 2.0, 4.0, 8.0, 16.0)},
}

# mismatch: the library section that switches it on, as the sign-off tool loads it for a sample, and the forms
# whose coefficients a Monte Carlo checks, each with this many pairs in one deck. A pair of nfet_01v8 fingers at
# 0.5 x 1 um carries the kit's narrow and short factor, 4 x 8 um almost none.
MISMATCH_SECTION = "tt_mm"
MISMATCH_CHECKS = (("nfet", 0.5, 1.0), ("nfet", 4.0, 8.0), ("pfet", 4.0, 1.0), ("xhigh_po", 5.0, 4.0))
MISMATCH_PAIRS = 400
MISMATCH_SEED = 1
# gate and drain of the checked transistors, and the current of the checked segments
MISMATCH_BIAS_V = 0.9
MISMATCH_CURRENT_A = 1e-6

# Each corner's parameters_fet file sets this parameter to its own value. The bench decks read the corner from it,
# since the sign-off tool tells a deck nothing else about the corner.
CORNER_PARAMETER = "sw_vth0_sky130_fd_pr__nfet_01v8"
CORNER_VALUES = {"tt": 0.0, "ss": 0.015, "ff": -0.015, "sf": -0.027, "fs": 0.027}
