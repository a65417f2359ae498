* =============================================================================
* asqcrit_stage.spice : pulse-capture stage with hold latch
* =============================================================================
* On Chip Characterization of Single Event Transient Pulse Widths, Chapter III
* (Pulse Capture Circuit). Devices are sky130_fd_pr at L = 0.15 um, with the
* diffusion of a single contacted finger (0.29 um long) on every drain and source.
.subckt asqcrit_stage A EN EN_B VGND VNB VPB VPWR Q Y

* inverter (m is the struck node)
Xinv_n m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p m A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* pass gate
Xpass_n m EN Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpass_p m EN_B Y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold loop
Xfb_n f m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfb_p f m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_n f EN_B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_p f EN A VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* readout buffer
Xread1_n r m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread1_p r m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xread2_n Q r VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xread2_p Q r VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends asqcrit_stage

* bare inverter of the stage's sizes, for the transition ratio
.subckt asqcrit_inverter A VGND VNB VPB VPWR Y
Xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinv_p Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends asqcrit_inverter
