* ucml_buf: MCML buffer, Z = A, ZN = !A
.SUBCKT ucml_buf A AN Z ZN VBN VBP VDD VSS
*.PININFO A:I AN:I Z:O ZN:O VBN:I VBP:I VDD:B VSS:B
MN1 ZN A T VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=4
MN2 Z AN T VSS sg13_lv_nmos m=1 w=4u l=130.00n ng=4
MN3 T VBN VSS VSS sg13_lv_nmos m=1 w=12u l=500.00n ng=12
MP1 Z VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130.00n ng=4
MP2 ZN VBP VDD VDD sg13_lv_pmos m=1 w=2u l=130.00n ng=4
.ENDS
