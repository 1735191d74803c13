* sky130_fd_pr__res_xhigh_po with the model card's body temperature coefficients, for the resistor study only
*
* ngspice drops tc1 and tc2 of the kit's body, because the body's value depends on its own voltage. This wrapper
* keeps the kit's device and adds in series the part of the body that the card's coefficients move, a behavioural
* source on the segment's own current. tc1 follows the corner's sheet resistance as the card has it, and tnom is
* 25 C. The body's voltage and substrate coefficients and its mismatch are not scaled; at the string's drops they
* move the added part by less than 1e-3 of itself.

.subckt study_res_xhigh_po r0 r1 sub w=1 l=1 mult=1
.param tc1 = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc2 = 2.7e-6
.param body = {sw_sky130_fd_pr__res_xhigh_po_rs * (l - 0.0592) / (w - 0.056 + 2 * sw_polycd) / mult}
Xkit r0 kit_end sub sky130_fd_pr__res_xhigh_po w={w} l={l} mult={mult}
Vcurrent kit_end card_end 0
Bcard card_end r1 v = {body} * (tc1 * (temper - 25) + tc2 * (temper - 25) * (temper - 25)) * i(Vcurrent)
.ends study_res_xhigh_po
