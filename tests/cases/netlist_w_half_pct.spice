.SUBCKT mcml_buf_x1 A A_N Y Y_N VDD VSS VRFN VRFP
XMT tail VRFN VSS VSS sg13_lv_nmos w=2.16u l=0.52u ng=4 m=1
XM1 Y_N A tail VSS sg13_lv_nmos w=0.8241u l=0.26u ng=2 m=1
XM2 Y A_N tail VSS sg13_lv_nmos w=0.82u l=260n ng=2 m=1
XMP1 Y_N VRFP VDD VDD sg13_lv_pmos w=3.46u l=0.39u ng=4 m=1
XMP2 Y VRFP VDD VDD sg13_lv_pmos
+ w=3.46e-6 l=0.39u ng=4 m=1
.ENDS
