* =============================================================================
* shaper.sp  --  CR-RC4 gm-C shaper with four gain stages
* =============================================================================

* -----------------------------------------------------------------------------
* CR section: series bank from the CSA output, gm_cell returns the node to vref
* -----------------------------------------------------------------------------
* A unit group is either on the node (s high) or parked at vref (p high).
* The fixed trim group (st, pt) is on whenever a code is: the node's own
* parasitic divides the bank, and the trim evens the pulse height over codes.
.subckt cr_section csa_out node s0 s1 s2 s3 p0 p1 p2 p3 st pt vref vbn vbp vdd vss
xbank node csa_out s0 s1 s2 s3 p0 p1 p2 p3 vref vss cap_bank
xtrim node csa_out st pt vref vss cr_trim
xgm   vref node node vbn vbp vdd vss gm_cell

* wire loads
cw_node node vss 2f
.ends cr_section

* -----------------------------------------------------------------------------
* RC section: gm-C integrator and its gain stage
* -----------------------------------------------------------------------------
* Idle groups float at the node's own level, so their park switches stay off.
.subckt rc_section in node out s0 s1 s2 s3 vref vbn vbp vbpc_lvt vdd vss
xgm   in node node vbn vbp vdd vss gm_cell
xbank node vss s0 s1 s2 s3 vss vss vss vss vref vss cap_bank
xgain node out out vref vbn vbp vbpc_lvt vdd vss gain_stage

* wire loads
cw_node node vss 2f
cw_out  out  vss 10f
.ends rc_section

* -----------------------------------------------------------------------------
* Shaper
* -----------------------------------------------------------------------------
* While blank is high every CR group is parked at vref, so the reset step
* and pedestal on csa_out never reach the CR node, which the gm_cell holds at
* its own level, and no group keeps a stale voltage. Idle groups float after
* blank, because a parked group would load csa_out.
* Every integrator group is on its node while rst is high, so a group that
* a new code selects starts from the node's own level.
.subckt shaper csa_out shaped c0 c1 c2 c3 rst blank vref vbn vbp vbpc_lvt vdd vss

* CR groups: on the node when selected, parked while rst or blank is high.
* rst is taken directly as well, so the groups leave the node before the
* reset switch closes and csa_out falls.
xhold rst blank vss vss vdd vdd hold sky130_fd_sc_hd__nor2_1
xpark hold vss vss vdd vdd park sky130_fd_sc_hd__inv_1
xsel0 c0 hold vss vss vdd vdd r0 sky130_fd_sc_hd__and2_1
xsel1 c1 hold vss vss vdd vdd r1 sky130_fd_sc_hd__and2_1
xsel2 c2 hold vss vss vdd vdd r2 sky130_fd_sc_hd__and2_1
xsel3 c3 hold vss vss vdd vdd r3 sky130_fd_sc_hd__and2_1

* integrator groups: selected, or all while rst is high
xor0 c0 rst vss vss vdd vdd g0 sky130_fd_sc_hd__or2_1
xor1 c1 rst vss vss vdd vdd g1 sky130_fd_sc_hd__or2_1
xor2 c2 rst vss vss vdd vdd g2 sky130_fd_sc_hd__or2_1
xor3 c3 rst vss vss vdd vdd g3 sky130_fd_sc_hd__or2_1

xcr  csa_out n0    r0 r1 r2 r3 park park park park hold park vref vbn vbp vdd vss cr_section
xrc1 n0 n1 s1      g0 g1 g2 g3 vref vbn vbp vbpc_lvt vdd vss rc_section
xrc2 s1 n2 s2      g0 g1 g2 g3 vref vbn vbp vbpc_lvt vdd vss rc_section
xrc3 s2 n3 s3      g0 g1 g2 g3 vref vbn vbp vbpc_lvt vdd vss rc_section
xrc4 s3 n4 shaped  g0 g1 g2 g3 vref vbn vbp vbpc_lvt vdd vss rc_section

* wire loads of the code lines across the sections
cw_g0 g0 vss 30f
cw_g1 g1 vss 30f
cw_g2 g2 vss 30f
cw_g3 g3 vss 30f
.ends shaper
