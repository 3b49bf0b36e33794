* odt: the ZQ-coded on-die termination of one receive pad, pull-up to VDDQ.
*
* Topology: 31 full, one half and one quarter odt_leg (each the driver's pull-up leg copied), in the
* driver's hybrid code: odt_en0 -> the quarter leg, odt_en1 -> the half, odt_en2 -> one full leg,
* odt_en3..17 -> two full legs each (a thermometer of the 7-bit code's top four bits), so the enabled
* units are code / 4 and the pull-up ZQ code of the driver serves the termination (60 ohm = two thirds
* of the 40 ohm units). odt_en is active high, as the logic gives it; a ctl_inv per bit makes the legs'
* active-low en_b. The enables are static (register outputs): the inverters are minimum size.
* The ctl_inv run from vddq, so en_b high reaches vddq and parks each leg's PMOS (source on vddq) fully
* off whatever vdd is; the vdd port is kept for the port list of
* "bytepodslice: blocks and ports" and is not used inside.
* Wire loads: each en_b, the net made here, carries one unit wire load (wire_ff): its ctl_inv's own,
* inside the cell, and none again here; the pad wire is
* the one level above (rx_dq, the lane).
* Used for the DQ pad inside rx_dq (instance xodt) and for each DQS line at the lane's top.
* Hand-written hierarchy: leaf instances only.
.subckt odt pad odt_en0 odt_en1 odt_en2 odt_en3 odt_en4 odt_en5 odt_en6 odt_en7 odt_en8 odt_en9 odt_en10 odt_en11 odt_en12 odt_en13 odt_en14 odt_en15 odt_en16 odt_en17 vdd vddq vss
xinv0 odt_en0 en_b0 vddq vss ctl_inv
xinv1 odt_en1 en_b1 vddq vss ctl_inv
xinv2 odt_en2 en_b2 vddq vss ctl_inv
xinv3 odt_en3 en_b3 vddq vss ctl_inv
xinv4 odt_en4 en_b4 vddq vss ctl_inv
xinv5 odt_en5 en_b5 vddq vss ctl_inv
xinv6 odt_en6 en_b6 vddq vss ctl_inv
xinv7 odt_en7 en_b7 vddq vss ctl_inv
xinv8 odt_en8 en_b8 vddq vss ctl_inv
xinv9 odt_en9 en_b9 vddq vss ctl_inv
xinv10 odt_en10 en_b10 vddq vss ctl_inv
xinv11 odt_en11 en_b11 vddq vss ctl_inv
xinv12 odt_en12 en_b12 vddq vss ctl_inv
xinv13 odt_en13 en_b13 vddq vss ctl_inv
xinv14 odt_en14 en_b14 vddq vss ctl_inv
xinv15 odt_en15 en_b15 vddq vss ctl_inv
xinv16 odt_en16 en_b16 vddq vss ctl_inv
xinv17 odt_en17 en_b17 vddq vss ctl_inv
xleg0 en_b0 pad vddq vss odt_leg size=1
xleg1 en_b1 pad vddq vss odt_leg size=2
xleg2 en_b2 pad vddq vss odt_leg size=4
xleg3a en_b3 pad vddq vss odt_leg size=4
xleg3b en_b3 pad vddq vss odt_leg size=4
xleg4a en_b4 pad vddq vss odt_leg size=4
xleg4b en_b4 pad vddq vss odt_leg size=4
xleg5a en_b5 pad vddq vss odt_leg size=4
xleg5b en_b5 pad vddq vss odt_leg size=4
xleg6a en_b6 pad vddq vss odt_leg size=4
xleg6b en_b6 pad vddq vss odt_leg size=4
xleg7a en_b7 pad vddq vss odt_leg size=4
xleg7b en_b7 pad vddq vss odt_leg size=4
xleg8a en_b8 pad vddq vss odt_leg size=4
xleg8b en_b8 pad vddq vss odt_leg size=4
xleg9a en_b9 pad vddq vss odt_leg size=4
xleg9b en_b9 pad vddq vss odt_leg size=4
xleg10a en_b10 pad vddq vss odt_leg size=4
xleg10b en_b10 pad vddq vss odt_leg size=4
xleg11a en_b11 pad vddq vss odt_leg size=4
xleg11b en_b11 pad vddq vss odt_leg size=4
xleg12a en_b12 pad vddq vss odt_leg size=4
xleg12b en_b12 pad vddq vss odt_leg size=4
xleg13a en_b13 pad vddq vss odt_leg size=4
xleg13b en_b13 pad vddq vss odt_leg size=4
xleg14a en_b14 pad vddq vss odt_leg size=4
xleg14b en_b14 pad vddq vss odt_leg size=4
xleg15a en_b15 pad vddq vss odt_leg size=4
xleg15b en_b15 pad vddq vss odt_leg size=4
xleg16a en_b16 pad vddq vss odt_leg size=4
xleg16b en_b16 pad vddq vss odt_leg size=4
xleg17a en_b17 pad vddq vss odt_leg size=4
xleg17b en_b17 pad vddq vss odt_leg size=4
* (no wire load here: every en_b is a ctl_inv output and carries its own)
.ends odt
