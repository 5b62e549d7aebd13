* mcml_buf: differential buffer, Y = A
.SUBCKT mcml_buf A A_N Y Y_N VBN VBP VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VBN:I VBP:I VDD:B VSS:B
MT tail VBN VSS VSS sg13_lv_nmos m=1 w=2u l=1.5u ng=2
MA Y_N A tail VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MB Y A_N tail VSS sg13_lv_nmos m=1 w=1u l=130n ng=1
MLA Y_N VBP VDD VDD sg13_lv_pmos m=1 w=500n l=1u ng=1
MLB Y VBP VDD VDD sg13_lv_pmos m=1 w=500n l=1u ng=1
.ENDS
