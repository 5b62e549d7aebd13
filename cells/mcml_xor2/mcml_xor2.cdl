.SUBCKT mcml_xor2 A A_N B B_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
MT tail VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MA S1 A tail VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MAN S2 A_N tail VSS sg13_lv_nmos m=1 w=7.2u l=130n ng=4
MB Y B S1 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MBN Y_N B_N S1 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MD Y_N B S2 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MDN Y B_N S2 VSS sg13_lv_nmos m=1 w=5.4u l=130n ng=6
MLA Y_N VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
MLB Y VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
MF VDDF VSS VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MC1 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
MC2 VSS VDDF VSS VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
.ENDS
