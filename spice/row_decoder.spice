* row decoder: two 2-to-4 predecoders, the low one gated by WLEN, and 16 word-line drivers
.subckt row_decoder AT0 AF0 AT1 AF1 AT2 AF2 AT3 AF3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
Xlow AT0 AF0 AT1 AF1 WLEN PL0 PL1 PL2 PL3 VDD VSS predecoder_enable
Xhigh AT2 AF2 AT3 AF3 PH0 PH1 PH2 PH3 VDD VSS predecoder
Xwl0 PL0 PH0 WL0 VDD VSS wl_driver
Xwl1 PL1 PH0 WL1 VDD VSS wl_driver
Xwl2 PL2 PH0 WL2 VDD VSS wl_driver
Xwl3 PL3 PH0 WL3 VDD VSS wl_driver
Xwl4 PL0 PH1 WL4 VDD VSS wl_driver
Xwl5 PL1 PH1 WL5 VDD VSS wl_driver
Xwl6 PL2 PH1 WL6 VDD VSS wl_driver
Xwl7 PL3 PH1 WL7 VDD VSS wl_driver
Xwl8 PL0 PH2 WL8 VDD VSS wl_driver
Xwl9 PL1 PH2 WL9 VDD VSS wl_driver
Xwl10 PL2 PH2 WL10 VDD VSS wl_driver
Xwl11 PL3 PH2 WL11 VDD VSS wl_driver
Xwl12 PL0 PH3 WL12 VDD VSS wl_driver
Xwl13 PL1 PH3 WL13 VDD VSS wl_driver
Xwl14 PL2 PH3 WL14 VDD VSS wl_driver
Xwl15 PL3 PH3 WL15 VDD VSS wl_driver
.ends row_decoder
