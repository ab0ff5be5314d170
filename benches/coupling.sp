* coupling.sp : C(FG,AGG) and C(FG,CG) of the caged and uncaged probes
*
* FG of each probe is driven with a 1 V AC source while CG, AGG, D, S and VSS
* sit on 0 V sources; the imaginary current into each source gives the
* capacitance from FG to that net alone.

Xcage fgc cgc dc sc vssc aggc ficc_probe
Vfgc  fgc  0 dc 0 ac 1
Vcgc  cgc  0 0
Vaggc aggc 0 0
Vdc   dc   0 0
Vsc   sc   0 0
Vvssc vssc 0 0

Xcomb fgo cgo do so vsso aggo comb_probe
Vfgo  fgo  0 dc 0 ac 1
Vcgo  cgo  0 0
Vaggo aggo 0 0
Vdo   do   0 0
Vso   so   0 0
Vvsso vsso 0 0

.control
ac lin 1 1e6 1e6
let w = 2 * 3.14159265358979 * 1e6
let c_agg_ficc = imag(i(vaggc)) / w
let c_agg_comb = imag(i(vaggo)) / w
let c_cg_ficc = imag(i(vcgc)) / w
let c_cg_comb = imag(i(vcgo)) / w
let c_agg_ficc_ff = c_agg_ficc * 1e15
let c_agg_comb_ff = c_agg_comb * 1e15
let c_cg_ficc_ff = c_cg_ficc * 1e15
let c_cg_comb_ff = c_cg_comb * 1e15
let ratio = c_agg_ficc / c_agg_comb
let c_match = c_cg_comb / c_cg_ficc
echo "c_agg_ficc_ff = $&c_agg_ficc_ff"
echo "c_agg_comb_ff = $&c_agg_comb_ff"
echo "c_cg_ficc_ff = $&c_cg_ficc_ff"
echo "c_cg_comb_ff = $&c_cg_comb_ff"
echo "ratio = $&ratio"
echo "c_match = $&c_match"
.endc
.end
