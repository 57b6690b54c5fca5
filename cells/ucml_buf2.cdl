* ucml_buf2: MCML buffer of twice ucml_buf's drive, Z = A, ZN = !A
.SUBCKT ucml_buf2 A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1 ZN A T VSS sg13_lv_nmos m=1 w=8u l=130.00n ng=8
MN2 Z AN T VSS sg13_lv_nmos m=1 w=8u l=130.00n ng=8
MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=24u l=500.00n ng=24
MP1 Z VBP VDD VDD sg13_lv_pmos m=1 w=4u l=130.00n ng=8
MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=4u l=130.00n ng=8
.ENDS
