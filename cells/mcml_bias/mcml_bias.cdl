.SUBCKT mcml_bias IREF VBN VBP VDD VSS
*.PININFO IREF:I VBN:O VBP:O VDD:B VSS:B
MNP IREF VDDF NT VSS sg13_lv_nmos m=1 w=0.9u l=130n ng=2
MNT NT IREF VSS VSS sg13_lv_nmos m=1 w=3.05u l=3u ng=1
MNC VSS IREF VSS VSS sg13_lv_nmos m=1 w=4u l=4u ng=1
MNR IREF VDD VBN VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MRF VDDF VSS VDD VDD sg13_lv_pmos m=1 w=1u l=130n ng=1
MRL LOW VBP VDDF VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
MRP LOW VDDF TR VSS sg13_lv_nmos m=1 w=1.8u l=130n ng=4
MRT TR VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MS1 REF REF VDDF VDD sg13_lv_pmos m=1 w=1u l=0.5u ng=1
MS2 TR TR REF VDD sg13_lv_pmos m=1 w=2u l=0.5u ng=2
MO1 A1 REF OT VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MO2 A2 LOW OT VSS sg13_lv_nmos m=1 w=2u l=0.5u ng=1
MO5 OT VBN VSS VSS sg13_lv_nmos m=1 w=1.5u l=1u ng=1
MO3 A1 A1 VDD VDD sg13_lv_pmos m=1 w=4u l=1u ng=4
MO4 A2 A2 VDD VDD sg13_lv_pmos m=1 w=4u l=1u ng=4
MO6 B A1 VDD VDD sg13_lv_pmos m=1 w=4u l=1u ng=4
MO7 VBP A2 VDD VDD sg13_lv_pmos m=1 w=4u l=1u ng=4
MO8 B B VSS VSS sg13_lv_nmos m=1 w=8u l=1u ng=2
MO9 VBP B VSS VSS sg13_lv_nmos m=1 w=8u l=1u ng=2
MCD VBP VDD VBP VSS sg13_lv_nmos m=1 w=12u l=3u ng=3
MCR VBP VDD VBPC VSS sg13_lv_nmos m=1 w=1u l=0.8u ng=1
MCB VBPC VDD VBPC VSS sg13_lv_nmos m=1 w=20u l=4.8u ng=5
.ENDS
