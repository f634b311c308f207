* A CDL cell written for the tests, with the CDL specifics jaggedpin.netlist.cdl converts (ours).
.SUBCKT demo_nand2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.18 mult=1 sa=0.265 $ two fingers
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MP1 Y B VPWR VPB pfet_01v8_hvt m=1 w=1000n l=0.18u
MN0 Y A mid VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 $ already prefixed
MN1 mid B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
XI0 Y VGND / demo_load
.ENDS demo_nand2
.SUBCKT demo_bad A Y VGND
DI0 VGND A ndiode m=1 area=0.43 pj=2.6
.ENDS demo_bad
.SUBCKT demo_tiny A Y VGND VNB
MN0 Y A VGND VNB nfet_01v8 m=1 w=0.65e-6 l=0.15
.ENDS demo_tiny
