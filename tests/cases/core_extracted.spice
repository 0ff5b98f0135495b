* Flat lna_core in the style of Magic's extraction for ngspice
* M1 and M2 come out finger by finger under arbitrary names, some of them source first.

.SUBCKT lna_core GIN SRC DRN PD FC VDD VSS
X0 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X2 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X4 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X6 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X8 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X$5 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X12 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X14 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X16 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X18 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X20 SRC G1 MID VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
xM1#f11 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X24 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X26 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X28 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X30 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X32 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X_a_17 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X36 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X38 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X40 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X42 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X44 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X1:23 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X48 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X50 SRC G1 MID VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X52 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X54 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X56 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X58 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X60 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X62 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X64 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X66 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X68 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X70 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X72 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X74 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X76 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X78 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
XUNNAMED_40 SRC G1 MID VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X82 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X84 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X86 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X88 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X90 MID G1 SRC VSS sg13_lv_nmos
+ w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X92 SRC G1 MID VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X94 MID G1 SRC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=0.76p as=1.36p pd=4.38u ps=8.68u pre_layout=0
X100 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X101 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X102 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X103 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X104 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X105 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X106 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X107 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X108 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X109 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X110 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X111 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X112 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X113 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X114 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X115 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X116 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X117 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X118 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X119 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X120 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X121 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X122 MID VCAS DRN VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X123 DRN VCAS MID VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X130 VDD PD REF VDD sg13_lv_pmos w=20u l=0.25u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
+ pre_layout=0
X131 REF PD VDD VDD sg13_lv_pmos w=20u l=0.25u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u pre_layout=0
X132 VB VB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X133 DIVP PD VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X134 VSS PD VB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X135 G1 PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X136 VCAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X137 FCB FC VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u pre_layout=0
X138 VSS FC FCB VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X139 VB FC G1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X140 G1 FCB VB VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u pre_layout=0
X141 VDIV FC VCAS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u pre_layout=0
X142 VDIV FCB VCAS VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=0.76p as=2.72p pd=4.38u ps=17.36u
+ pre_layout=0
X143 GIN G1 cap_cmim w=40u l=40u
X144 VB G1 VSS rhigh w=0.5u l=3.6u
X145 REF VB VSS rppd w=1u l=8.2u
X146 VB VSS cap_cmim w=30u l=30u
X147 DIVP VDIV VSS rhigh w=0.5u l=2u
X148 VDIV VSS VSS rhigh w=0.5u l=12.5u
X149 VDIV VCAS VSS rhigh w=0.5u l=3.6u
X150 VCAS VSS cap_cmim w=50u l=50u
C0 G1 SRC 6.41f
C1 MID VSS 11.2f
C2 G1 VSS 4.07f
C3 DRN VSS 8.93f
C4 VCAS MID 2.15f
C5 SRC VSS 9.6f
C6 VB VSS 1.12f
C7 REF VDD 0.84f
.ENDS
