* Input capacitance of the bias cell's trim pin
* Run from this folder with the kit's .spiceinit: ngspice -b capacitance_vref.sp
* VREF_ADJ takes a 1 V small-signal source at 1 GHz, and its capacitance is
* the imaginary part of the current over 2 pi f. Left open, the pin is fed
* through a 1 F capacitor so that it keeps its own DC level. Trimmed, it is
* held at 0 V and at 1.7 V. Each cell feeds one clatch_buf_1, one
* clatch_buf_2 and the 11k that stands in for 16 more unit tails.
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../cells/clatch_vref_1.spice
.include ../../cells/clatch_buf_1.spice
.include ../../cells/clatch_buf_2.spice

VCC VCC 0 3.0
VHIGH HIGH 0 3.0
VLOW LOW 0 2.72

* trim pins, open, trimmed up and trimmed down
VOPEN DRIVE_OPEN 0 dc 0 ac 1
COPEN DRIVE_OPEN ADJ_OPEN 1
VUP ADJ_UP 0 dc 0 ac 1
VDOWN ADJ_DOWN 0 dc 1.7 ac 1

* bias cells and their loads
XVOPEN ADJ_OPEN VREF_OPEN VCC 0 clatch_vref_1
XVUP ADJ_UP VREF_UP VCC 0 clatch_vref_1
XVDOWN ADJ_DOWN VREF_DOWN VCC 0 clatch_vref_1
X1OPEN HIGH LOW Y1_OPEN Y1_N_OPEN VREF_OPEN VCC 0 clatch_buf_1
X2OPEN HIGH LOW Y2_OPEN Y2_N_OPEN VREF_OPEN VCC 0 clatch_buf_2
X1UP HIGH LOW Y1_UP Y1_N_UP VREF_UP VCC 0 clatch_buf_1
X2UP HIGH LOW Y2_UP Y2_N_UP VREF_UP VCC 0 clatch_buf_2
X1DOWN HIGH LOW Y1_DOWN Y1_N_DOWN VREF_DOWN VCC 0 clatch_buf_1
X2DOWN HIGH LOW Y2_DOWN Y2_N_DOWN VREF_DOWN VCC 0 clatch_buf_2
RBLOCK_OPEN VREF_OPEN 0 11k
RBLOCK_UP VREF_UP 0 11k
RBLOCK_DOWN VREF_DOWN 0 11k

.control
* small-signal capacitance at 1 GHz
ac lin 1 1g 1g
let open = -imag(i(VOPEN)) / (2 * pi * 1e9) * 1e12
let up = -imag(i(VUP)) / (2 * pi * 1e9) * 1e12
let down = -imag(i(VDOWN)) / (2 * pi * 1e9) * 1e12
echo "vref_adj_pf = $&open"
echo "vref_adj_up_pf = $&up"
echo "vref_adj_down_pf = $&down"
.endc
.end
