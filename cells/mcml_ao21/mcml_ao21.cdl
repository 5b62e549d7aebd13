.SUBCKT mcml_ao21 A1 A1_N A2 A2_N B B_N Y Y_N VBN VBP VDD VSS
*.PININFO A1:I A1_N:I A2:I A2_N:I B:I B_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
* inner gate: X = A1 A2, A1 on the lower pair
MT1 tail1 VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MA1 S11 A1 tail1 VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MAN1 S12 A1_N tail1 VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MB1 X_N A2 S11 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MBN1 X A2_N S11 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MD1 X A2 S12 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MDN1 X A2_N S12 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
ME1 X_N A2 S13 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MEN1 X_N A2_N S13 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MLA1 X_N VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
MLB1 X VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
* outer gate: Y = X + B, as Y_N = X_N B_N, X on the lower pair
MT2 tail2 VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MA2 S21 X_N tail2 VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MAN2 S22 X tail2 VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MB2 Y B_N S21 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MBN2 Y_N B S21 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MD2 Y_N B_N S22 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MDN2 Y_N B S22 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
ME2 Y B_N S23 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MEN2 Y B S23 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MLA2 Y_N VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
MLB2 Y VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
* supply filter for both tails
MF1 VDDF VSS VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MF2 VDDF VSS VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MC1 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
MC2 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
MC3 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
MC4 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
.ENDS
