comparator input noise, an estimate from .noise of its input pair at the start of evaluation
.options method=gear reltol=1e-4

* ngspice has no periodic noise analysis, and at the comparator's DC balanced point the pair
* sits in triode. We therefore bias the input pair and tail of ip/comparator.sp (same sizes)
* as they are while the pair integrates, drains 0.4 V below the supply through noiseless
* loads, take the input-referred density from .noise, and integrate it over 1/(2 t) with t the
* 2 ns that the pair integrates before the latch regenerates. The latch adds little, so this
* is an estimate of the dominant part.
.param window = 2n
.csparam window_cs = {window}

Vdda vdda 0 {vdd}
Vdrain drain 0 {vdd - 0.4}
Vcm cm 0 0.6
Vdiff inp cm dc 0 ac 1

XM1 dp inp tail 0 sg13_lv_nmos w=4u l=2u ng=1
XM2 dn cm tail 0 sg13_lv_nmos w=4u l=2u ng=1
XM3 tail vdda 0 0 sg13_lv_nmos w=0.3u l=1u ng=1
Rp drain dp 10k noisy=0
Rn drain dn 10k noisy=0

.control
op
noise v(dp, dn) Vdiff dec 20 1k 10g
setplot noise1
let density = inoise_spectrum

* meas does not run on noise plots; at 20 points a decade from 1 kHz, 100 MHz is point 100
let white = density[100]
let flicker = density[60]
let bandwidth = 1 / (2 * window_cs)
let white_nv = white * 1e9
let flicker_nv = flicker * 1e9
let noise_uv_rms = white * sqrt(bandwidth) * 1e6
echo "white_nv_per_rthz = $&white_nv"
echo "density_1mhz_nv_per_rthz = $&flicker_nv"
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
