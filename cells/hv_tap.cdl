.SUBCKT hv_tap VDD VSS
.ENDS hv_tap
