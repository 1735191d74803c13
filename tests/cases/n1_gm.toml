# n1 of gmbias_general at tt and 27 C, summed over its fingers through @m in the report's deck.
# Written by tests/cases/n1_gm.py from the per-finger netlist that kon-gmbias netlist wrote at commit 30fb653 (views/general/spice).
gm_us = 182.847
id_ua = 9.18692
