* syntax_mixed discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* syntax_mixed.spice    drv18 in upper case with named ports and tabs
* ------------------------------------------------------------------------------
* Keywords, models and parameters are in upper case, fields are separated by
* tabs, comments follow $ and ;, and the .subckt card carries params: on a
* continuation line after a comment line.

.PARAM WN=26

.SUBCKT Syntax_Mixed OE PAD VSS A VDD   $ enable, pad, ground, data, supply
* output widths
+ PARAMS: WP=80 LO=0.15

X1	PAD	N1	VDD	VDD	SKY130_FD_PR__PFET_01V8	W={WP}	L={LO}	NF=8	; pull-up
X2	PAD	N2	VSS	VSS	SKY130_FD_PR__NFET_01V8	W={WN}	L={LO}	NF=4	; pull-down

X3	N3	OE	VDD	VDD	SKY130_FD_PR__PFET_01V8_HVT	W=2	L=0.15	NF=2
X4	N3	OE	VSS	VSS	SKY130_FD_PR__NFET_01V8_LVT	W=1	L=0.15	NF=2

X5	N1	A	VDD	VDD	SKY130_FD_PR__PFET_01V8_HVT	W=8	L=0.15	NF=2
X6	N1	OE	VDD	VDD	SKY130_FD_PR__PFET_01V8_HVT	W=8	L=0.15	NF=2
X7	N1	A	N4	VSS	SKY130_FD_PR__NFET_01V8_LVT	W=2	L=0.15	NF=2
X8	N4	OE	VSS	VSS	SKY130_FD_PR__NFET_01V8_LVT	W=2	L=0.15	NF=2

X9	N5	A	VDD	VDD	SKY130_FD_PR__PFET_01V8_LVT	W=5.4	L=0.35	NF=2
X10	N2	N3	N5	VDD	SKY130_FD_PR__PFET_01V8_LVT	W=5.4	L=0.35	NF=2
X11	N2	A	VSS	VSS	SKY130_FD_PR__NFET_01V8_LVT
+	W=1.3	L=0.15	NF=2
X12	N2	N3	VSS	VSS	SKY130_FD_PR__NFET_01V8_LVT	W=1.3	L=0.15	NF=2

.ENDS Syntax_Mixed
