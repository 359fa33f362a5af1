* The bench's IBIAS (Specification, "Bench conditions and definitions", bias): the ideal 10 uA
* mirrored 1:1 into the IBIAS pin by a long-channel pfet pair on its own supply vibr at VDD, so
* that the pin has an operating point when the macro opens its path (the mirror saturates at vibr;
* review findings M1 and K4). W x L = 400 um^2 each: 1:1 to within about 0.1% at the pin's level
* and a mismatch that the 0.5% readback leaves room for. i(vmib) is the delivered current.
vibr vibr 0 {vdd}
iref nref 0 10u
xmra nref nref vibr vibr sky130_fd_pr__pfet_01v8 w=100 l=4
xmrb nmib nref vibr vibr sky130_fd_pr__pfet_01v8 w=100 l=4
vmib nmib ibias 0
