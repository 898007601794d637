# IHP SG13G2 layers and the rules the drawing relies on, lengths in um
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

# gds layer and datatype
POLY = (5, 0)
CONT = (6, 0)
# level 6 is TopMetal1
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
# via n joins metal n to metal n + 1, so level 5 is TopVia1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
MIM = (36, 0)
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# source and drain strip of the kit's mos PCells, and the Metal1 drawn along it
STRIP_W = 0.3
STRIP_METAL_W = 0.25

# gatpoly: the PCell's fingers end 0.18 um past the diffusion (Gat.c), where a bar joins them
GATE_EXTENSION = 0.18
# a poly bar holding one row of contacts, with 0.09 um of poly beside each (Cnt.d asks 0.07)
GATE_BAR = 0.34

# contact (Cnt.a, Cnt.d)
CONT_SIZE = 0.16
POLY_CONT_ENCLOSURE = 0.07

# metal1 beside a line wider than 0.3 um (M1.e), and its end past a contact or via (M1.c1)
METAL1_WIDE_SPACE = 0.22
METAL1_ENDCAP = 0.05

# via1 to via4 (V1.a, V1.b, V1.b1, V1.c1 and the same rules of Via2 to Via4)
VIA_SIZE = 0.19
VIA_SPACE = 0.22
# arrays of more than three by three cuts
VIA_ARRAY_SPACE = 0.29
VIA_ENDCAP = 0.05
# metal around a cut at its sides (Vn.c), so that a column of single cuts is 0.2 um wide
VIA_ENCLOSURE = 0.005
VIA_COLUMN = VIA_SIZE + 2 * VIA_ENCLOSURE
# metal1 around a via1 at its sides (V1.c)
VIA1_ENCLOSURE = 0.01

# topvia1 (TV1.a, TV1.b, TV1.c, TV1.d)
TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_ENCLOSURE = 0.1
TOP_METAL_VIA_ENCLOSURE = 0.42

# metal2 to metal5 beside a line wider than 0.39 um (Mn.e), and between two lines wider than 10 um (Mn.f)
WIDE_SPACE = 0.24
PLATE_SPACE = 0.6

# topmetal1 (TM1.a), and topmetal1 outside a mim to its edge (MIM.e)
TOP_METAL_WIDTH = 1.64
MIM_SPACE = 0.6

# n+ diffusion to a substrate tie, at most (LU.b)
TIE_REACH = 20.0

# maximum dc current density at 105 C in mA/um, from the process specification
CURRENT_DENSITY = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0}
