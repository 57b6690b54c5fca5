* slice_1: one lane of the slice, written by python -m ucslices slice from ucslices/slice/lane.py
.SUBCKT slice_1 D DN Q QN FAST FASTN SLOW SLOWN POL POLN EN ISO ENECHO VBN VBP VDD VSS VDDH
*.PININFO D:I DN:I Q:O QN:O FAST:I FASTN:I SLOW:I SLOWN:I POL:I POLN:I EN:I ISO:I ENECHO:O VBN:I VBP:I VDD:B VSS:B VDDH:B
Xdelay D DN FAST FASTN SLOW SLOWN delayed delayed_n VBN VBP VDD VSS ucml_dly
Xbuffer delayed delayed_n buffered buffered_n VBN VBP VDD VSS ucml_buf2
Xpolarity buffered buffered_n POL POLN Q QN VBN VBP VDD VSS polarity_feed polarity_feedn ucml_xor2
Xshifter EN en_high VDD VDDH VSS ls_up
Xclamp en_high ISO ENECHO VDD VDDH VSS iso_lo
.ENDS
