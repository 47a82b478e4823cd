sampling edge of the core against the trim code, one channel tracking, inputs held at mid-scale
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/cdac.spice
.include $ROOT/circuits/phasegen.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* Tolerances of the trim bench. At ss_cold and 85 C, codes 0, 1, 30 and 31 moved against code 0
* by at most 0.024 ps from a reltol 1e-5 run, which read 0.084 ps across them against 0.127 ps here.
.option method=gear reltol=1e-3 trtol=1 klu
.param vdd=1.2 vref=0.8
.param code4=0 code3=0 code2=0 code1=0 code0=0
.param tracking=1

* supply and references as on the trim bench
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsource refsource 0 {vref}
rref refsource vref 5
vcmsource cmsource 0 0.6
rcm cmsource vcm 5

* decoupling and wire loads
xcdd0 vdd 0 cap_cmim w=60u l=60u
xcdd1 vdd 0 cap_cmim w=60u l=60u
xcref0 vref 0 cap_cmim w=60u l=60u
xcref1 vref 0 cap_cmim w=60u l=60u
xcref2 vref 0 cap_cmim w=60u l=60u
xcref3 vref 0 cap_cmim w=60u l=60u
xccm0 vcm 0 cap_cmim w=60u l=60u
xccm1 vcm 0 cap_cmim w=60u l=60u
xwref vref 0 cparasitic c=40f
xwcm vcm 0 cparasitic c=40f
xwclk clk 0 cparasitic c=20f

* inputs held at mid-scale
vinpsource inpsource 0 0.6
vinnsource innsource 0 0.6
rinp inpsource vinp 50
rinn innsource vinn 50

* bench clock, rising at 0.1 ns (tracking starts) and 4.1 ns (sampling edge)
vclock clocksource 0 pulse(0 {vdd} 0.1n 40p 40p 1.96n 4n)
rclock clocksource clk 50

* Breakpoints every 20 ps from before the clock edge to past the latest gate fall, so every
* code meets the same time points along the edge. Against the trim bench's 10 ps grid the edges
* moved against code 0 by at most 0.003 ps, for 21% less time.
.param gridstart=4.05n gridstop=4.65n
vgrid gridsource 0 pulse(0 1m {gridstart} 20p 20p 20p 80p {floor((gridstop-gridstart)/80p+0.5)})
rgrid gridsource 0 1k

* Windows as the logic drives them, 350 ps after the falling clock edge. One channel tracks
* (tracking 1 for A, 2 for B) and the other converts throughout, with its drivers on and its
* input switches open, as in the converter.
.param tracka={tracking==1} trackb={tracking==2}
vtracka tracksourcea 0 pwl(0 {vdd*tracka} 2.45n {vdd*tracka} 2.53n 0)
vconverta convertsourcea 0 pwl(0 {vdd*(1-tracka)} 2.45n {vdd*(1-tracka)} 2.53n {vdd})
vtrackb tracksourceb 0 pwl(0 {vdd*trackb} 2.45n {vdd*trackb} 2.53n 0)
vconvertb convertsourceb 0 pwl(0 {vdd*(1-trackb)} 2.45n {vdd*(1-trackb)} 2.53n {vdd})
rwina0 tracksourcea win_a0 1k
rwinb0 tracksourceb win_b0 1k
rwina1 convertsourcea win_a1 1k
rwinb1 convertsourceb win_b1 1k
vtracking trackingflag 0 {tracking}

xphase clk win_a1 win_a0 win_b1 win_b0 smp_a trk_a en_a strobe_a smp_b trk_b en_b strobe_b clk_logic vdd 0 phasegen
xwstra strobe_a 0 cparasitic c=20f
xwstrb strobe_b 0 cparasitic c=20f

* The slave latches of the window registers float while the clock is low, so the operating point
* starts them as at the end of a conversion (convert window on, track window off).
.ic v(xphase.qta)=0 v(xphase.qtb)=0 v(xphase.qca)={vdd} v(xphase.qcb)={vdd}

* trim code, same for both channels
vcode4 codesource4 0 {vdd*code4}
vcode3 codesource3 0 {vdd*code3}
vcode2 codesource2 0 {vdd*code2}
vcode1 codesource1 0 {vdd*code1}
vcode0 codesource0 0 {vdd*code0}
rcodea4 codesource4 aux_a4 50
rcodea3 codesource3 aux_a3 50
rcodea2 codesource2 aux_a2 50
rcodea1 codesource1 aux_a1 50
rcodea0 codesource0 aux_a0 50
rcodeb4 codesource4 aux_b4 50
rcodeb3 codesource3 aux_b3 50
rcodeb2 codesource2 aux_b2 50
rcodeb1 codesource1 aux_b1 50
rcodeb0 codesource0 aux_b0 50

xcore vinp vinn vcm smp_a trk_a aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 smp_b trk_b aux_b4 aux_b3 aux_b2 aux_b1 aux_b0
+ topp_a topn_a topp_b topn_b
+ bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0
+ bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0
+ vdd 0 core

* The arrays load the core as on the trim bench. The tracking channel's drivers turn on only
* after its sampling edge, and the converting channel's stay on.
xdacpa topp_a bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 vdd vdd vdd vdd vdd vdd vdd vdd vdd en_a vref vdd 0 cdac
xdacna topn_a bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0 0 vdd vdd vdd vdd vdd vdd vdd vdd en_a vref vdd 0 cdac
xdacpb topp_b bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd en_b vref vdd 0 cdac
xdacnb topn_b bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 0 vdd vdd vdd vdd vdd vdd vdd vdd en_b vref vdd 0 cdac

* The top plates float while smp is low, and the operating point needs a dc path.
rfloatpa topp_a vcm 1g
rfloatna topn_a vcm 1g
rfloatpb topp_b vcm 1g
rfloatnb topn_b vcm 1g

.save v(supply) v(clocksource) v(trackingflag) v(xcore.xtopa.gate) v(xcore.xtopb.gate)

.control
* The gate is read high before the clock edge, since at ff_hot and -40 C it has started to
* fall 130 ps after it.
let before = 4.05e-9
let gridstart = 4.05e-9
let gridstop = 4.65e-9

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let word = $code
  let bit4 = floor(word/16)
  let bit3 = floor(word/8) - 2*floor(word/16)
  let bit2 = floor(word/4) - 2*floor(word/8)
  let bit1 = floor(word/2) - 2*floor(word/4)
  let bit0 = word - 2*floor(word/2)
  alterparam code4=$&bit4
  alterparam code3=$&bit3
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  reset
  tran 50p $&gridstop

  * edge of the tracking channel in ps from the sampling clock edge; the converting channel's
  * top-switch gate never falls
  meas tran supply find v(supply) at=$&before
  let halfsupply = supply/2
  meas tran nominal when v(clocksource)=$&halfsupply rise=2
  let tracking = floor(v(trackingflag)[0] + 0.5)
  if tracking = 1
    set channel = a
    meas tran gatehigh find v(xcore.xtopa.gate) at=$&before
    let halfgate = gatehigh/2
    meas tran edge when v(xcore.xtopa.gate)=$&halfgate fall=1
  else
    set channel = b
    if tracking ne 2
      echo "error: tracking is $&tracking, where 1 (channel a) or 2 (channel b) is needed"
    end
    meas tran gatehigh find v(xcore.xtopb.gate) at=$&before
    let halfgate = gatehigh/2
    meas tran edge when v(xcore.xtopb.gate)=$&halfgate fall=1
  end
  let lateness = (edge - nominal)*1e12
  if word = 0
    let gridfrom = (gridstart - nominal)*1e12
    let gridto = (gridstop - nominal)*1e12
    echo "edgegrid $&gridfrom $&gridto"
  end
  echo "edgerun $channel $code $&lateness"
  destroy all
end
rusage all
.endc
.end
