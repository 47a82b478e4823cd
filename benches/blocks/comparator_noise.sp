comparator input-referred noise and offset and top-plate capacitance, noise estimated from .noise
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/comparator.spice
.include ../../circuits/cdac.spice

* KLU breaks .noise, so this deck sets the sparse solver after the corner's options
.option method=gear reltol=1e-4 sparse
.param vdd=1.2 vref=0.8
.param common=0.43

vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsource refsource 0 {vref}
rref refsource vref 5
xcref0 vref 0 cap_cmim w=60u l=60u
xcref1 vref 0 cap_cmim w=60u l=60u

* differential input about the top-plate common mode of a conversion, split over the plates
vcommon common 0 {common}
vdiff diff 0 dc 1m ac 1
etopn drive_n common diff 0 0.5
etopp drive_p common diff 0 -0.5
vsensen drive_n topn 0
vsensep drive_p topp 0

* both arrays at the MSB trial with their drivers on, as at the first strobe
xdac_p topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vref vdd 0 cdac
xdac_n topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 vdd 0 0 0 0 0 0 0 vdd vref vdd 0 cdac

* one reset and one decision in the transient, strobe high for the operating point
vstrobe strobe_source 0 pulse({vdd} 0 0.1n 40p 40p 2n 10n)
rstrobe strobe_source strobe 50
xcompare topn topp strobe dec decb vdd 0 comparator
xwire_dec dec 0 cparasitic c=5f
xwire_decb decb 0 cparasitic c=5f

* The strobed comparator has no operating point that looks like its integration: at dc the
* drains rise to the tail and the pair leaves saturation. For the noise run these sources hold
* both drains at their mean level over the integration, and the noise of the pair's drain
* currents is read through them. They are left open (1e15 ohm) in the transient.
vholdp holdp 0 0
vholdn holdn 0 0
rholdp holdp xcompare.drain_p 1e15
rholdn holdn xcompare.drain_n 1e15
hsensep currentp 0 vholdp 1e4
hsensen currentn 0 vholdn 1e4

.control
* integration window: from the strobe to the latch nodes leaving ground, with 1 mV at the input
tran 2p 4n
let supply_level = v(vdd)[0]
let half = supply_level/2
let lift = 0.1*supply_level
meas tran strobe_rise when v(strobe)=$&half rise=1
let latch_common = (v(xcompare.latch_p) + v(xcompare.latch_n))/2
meas tran latch_lift when latch_common=$&lift rise=1
let window = latch_lift - strobe_rise
let drain_common = (v(xcompare.drain_p) + v(xcompare.drain_n))/2
meas tran drain_mean avg drain_common from=$&strobe_rise to=$&latch_lift
let window_ps = 1e12*window
let drain_mv = 1e3*drain_mean
echo "noise_window_ps = $&window_ps"
echo "noise_drain_mv = $&drain_mv"
set window_s = "$&window"
set drain_v = "$&drain_mean"

* drain-current noise at that bias, referred to the input
alter vholdp dc=$drain_v
alter vholdn dc=$drain_v
alter rholdp=1
alter rholdn=1
alter vdiff dc=0
noise v(currentp, currentn) vdiff dec 10 1meg 10g
setplot noise1
* the thermal floor between 100 MHz and 1 GHz, above the pair's flicker corner
let density = mean(inoise_spectrum[20,30])
let density_nv = 1e9*density
let rms_uv = 1e6*density/sqrt(2*$window_s)
echo "noise_density_nv = $&density_nv"
echo "comparator_noise_uv = $&rms_uv"

* threshold of the pair at the same bias, where both drain currents are equal
dc vdiff -20m 20m 0.1m
let imbalance = i(vholdp) - i(vholdn)
meas dc threshold when imbalance=0
let offset_uv = 1e6*threshold
echo "comparator_offset_uv = $&offset_uv"

* capacitance of each top plate at the first strobe
ac lin 1 10meg 10meg
let top_p_ff = 1e15*abs(imag(i(vsensep)))/(2*pi*10e6*0.5)
let top_n_ff = 1e15*abs(imag(i(vsensen)))/(2*pi*10e6*0.5)
echo "top_capacitance_p_ff = $&top_p_ff"
echo "top_capacitance_n_ff = $&top_n_ff"
.endc
.end
