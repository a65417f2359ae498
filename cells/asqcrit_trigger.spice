* =============================================================================
* asqcrit_trigger.spice : SR latch, trigger delay and hold drivers
* =============================================================================
* On Chip Characterization of Single Event Transient Pulse Widths, Chapter III
* (Pulse Capture Circuit), with the delayed trigger that the chapter proposes
* for heavy-ion tests. The delay is a run of chain stages held in the pass
* state, so that it follows the stage delay over temperature. Devices are
* sky130_fd_pr at L = 0.15 um, with the diffusion of a single contacted finger
* (0.29 um long) on every drain and source. It needs asqcrit_stage.spice.
.subckt asqcrit_trigger TRIG_B RESET_B VGND VNB VPB VPWR EN EN_B trim_w=3.01

* SR latch of two NAND gates; RESET_B low holds sb high and so the pass state
Xset_pa s TRIG_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_pb s sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_na s TRIG_B set_x VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xset_nb set_x sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrst_pa sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrst_pb sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrst_na sb s rst_x VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrst_nb rst_x RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate load that sets the phase of the hold (doc/chain.rst, section 3): five
* devices of width trim_w, one contacted finger of diffusion each
Xtrim1 VGND sb VGND VNB sky130_fd_pr__nfet_01v8 w={trim_w} l=0.15 ad={0.29*trim_w} as={0.29*trim_w}
+ pd={2*trim_w+0.58} ps={2*trim_w+0.58}
Xtrim2 VGND sb VGND VNB sky130_fd_pr__nfet_01v8 w={trim_w} l=0.15 ad={0.29*trim_w} as={0.29*trim_w}
+ pd={2*trim_w+0.58} ps={2*trim_w+0.58}
Xtrim3 VGND sb VGND VNB sky130_fd_pr__nfet_01v8 w={trim_w} l=0.15 ad={0.29*trim_w} as={0.29*trim_w}
+ pd={2*trim_w+0.58} ps={2*trim_w+0.58}
Xtrim4 VGND sb VGND VNB sky130_fd_pr__nfet_01v8 w={trim_w} l=0.15 ad={0.29*trim_w} as={0.29*trim_w}
+ pd={2*trim_w+0.58} ps={2*trim_w+0.58}
Xtrim5 VGND sb VGND VNB sky130_fd_pr__nfet_01v8 w={trim_w} l=0.15 ad={0.29*trim_w} as={0.29*trim_w}
+ pd={2*trim_w+0.58} ps={2*trim_w+0.58}

* trigger delay
Xdelay1 sb VPWR VGND VGND VNB VPB VPWR dq1 d1 asqcrit_stage
Xdelay2 d1 VPWR VGND VGND VNB VPB VPWR dq2 d2 asqcrit_stage
Xdelay_load d2 VPWR VGND VGND VNB VPB VPWR dq_load d_load asqcrit_stage

* hold drivers from the last tap, two and three inversions for equal edges
Xen_pre_n en_x d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_pre_p en_x d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xen_drv1_n EN en_x VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xen_drv1_p EN en_x VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xen_drv2_n EN en_x VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xen_drv2_p EN en_x VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xen_b_first_n en_b_w d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xen_b_first_p en_b_w d2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_b_pre_n en_b_x en_b_w VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_b_pre_p en_b_x en_b_w VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xen_b_drv1_n EN_B en_b_x VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xen_b_drv1_p EN_B en_b_x VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xen_b_drv2_n EN_B en_b_x VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xen_b_drv2_p EN_B en_b_x VPWR VPB sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends asqcrit_trigger
