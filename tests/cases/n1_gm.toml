# n1 of gmbias_general at tt and 27 C, summed over its fingers through @m in the report's deck.
# Written by tests/cases/n1_gm.py from the per-finger netlist that it writes with --describe from the circuit description of views/general/design.json, at the commit that added the tree's references.
gm_us = 185.02
id_ua = 9.37246
