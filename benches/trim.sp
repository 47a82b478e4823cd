skew trim of the core, held values of input ramps at the trim codes
.include ../circuits/cdac.spice
.include ../circuits/phasegen.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

* This line follows the corner header, so it sets the trim runs. At trtol 7 a reltol of 1e-3
* moved the edges of some codes by 0.17 ps against a 1e-5 run, and trtol 1 removes that.
.option method=gear reltol=1e-3 trtol=1
.param vdd=1.2 vref=0.8
.param mode=0
.param tracking=1
.param direction=1 level=0 code4=0 code3=0 code2=0 code1=0 code0=0
.param tsample=4.35n preroll=1.6n slope=0.375e9

* supply through 0.5 ohm as on the converter benches, references through 5 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefsource refsource 0 {vref}
rref refsource vref 5
vcmsource cmsource 0 0.6
rcm cmsource vcm 5

* decoupling and wire loads as placed in the converter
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

* Differential ramp through zero near the sampling edge, or a level for the gain and stress runs.
* It starts well after the step at the start of tracking has settled.
vinpsource inpsource 0 pwl(0 {0.6+(level-direction*slope*preroll)/2} {tsample-preroll} {0.6+(level-direction*slope*preroll)/2}
+ {tsample+2n} {0.6+(level+direction*slope*2n)/2})
vinnsource innsource 0 pwl(0 {0.6-(level-direction*slope*preroll)/2} {tsample-preroll} {0.6-(level-direction*slope*preroll)/2}
+ {tsample+2n} {0.6-(level+direction*slope*2n)/2})
rinp inpsource vinp 50
rinn innsource vinn 50

* bench clock, rising at 0.1 ns (tracking starts) and 4.1 ns (sampling edge)
vclock clocksource 0 pulse(0 {vdd} 0.1n 40p 40p 1.96n 4n)
rclock clocksource clk 50

* Time-point grid: breakpoints every 10 ps from before the sampling clock edge to after the
* top-switch gate has fallen, so every code meets the same time points along the edge. With
* only the step control, the edge moved by up to 0.6 ps from code to code at one setting.
.param gridstart=4.05n gridstop=4.65n
vgrid gridsource 0 pulse(0 1m {gridstart} 10p 10p 10p 40p {floor((gridstop-gridstart)/40p+0.5)})
rgrid gridsource 0 1k

* Windows as the logic drives them, 350 ps after the falling clock edge. One channel tracks
* (tracking 1 for A, 2 for B) and its convert window opens at the sampling edge, so that en reads
* the held charge. The other channel converts throughout, with its drivers on and its input
* switches open, so the source drives one channel's network as in the converter. With tracking 3
* both channels track and sample at once and both are measured.
.param tracka={(tracking==1)+(tracking==3)} trackb={(tracking==2)+(tracking==3)}
vtracka tracksourcea 0 pwl(0 {vdd*tracka} 2.45n {vdd*tracka} 2.53n 0)
vconverta convertsourcea 0 pwl(0 {vdd*(1-tracka)} 2.45n {vdd*(1-tracka)} 2.53n {vdd})
vtrackb tracksourceb 0 pwl(0 {vdd*trackb} 2.45n {vdd*trackb} 2.53n 0)
vconvertb convertsourceb 0 pwl(0 {vdd*(1-trackb)} 2.45n {vdd*(1-trackb)} 2.53n {vdd})
rwina0 tracksourcea win_a0 1k
rwinb0 tracksourceb win_b0 1k
rwina1 convertsourcea win_a1 1k
rwinb1 convertsourceb win_b1 1k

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

* run selectors read back by the control block: mode 0 every code, 1 carry codes only, 2 device
* stress, 3 the skew search's delay table; tracking 1, 2 or 3 as above
vmode modeflag 0 {mode}
vtracking trackingflag 0 {tracking}

xcore vinp vinn vcm smp_a trk_a aux_a4 aux_a3 aux_a2 aux_a1 aux_a0 smp_b trk_b aux_b4 aux_b3 aux_b2 aux_b1 aux_b0
+ topp_a topn_a topp_b topn_b
+ bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0
+ bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0
+ vdd 0 core

* arrays read out with every bottom plate but the n dummy pulled to ground
xdacpa topp_a bpa8 bpa7 bpa6 bpa5 bpa4 bpa3 bpa2 bpa1 bpa0 vdd vdd vdd vdd vdd vdd vdd vdd vdd en_a vref vdd 0 cdac
xdacna topn_a bna8 bna7 bna6 bna5 bna4 bna3 bna2 bna1 bna0 0 vdd vdd vdd vdd vdd vdd vdd vdd en_a vref vdd 0 cdac
xdacpb topp_b bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bpb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd en_b vref vdd 0 cdac
xdacnb topn_b bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 bnb0 0 vdd vdd vdd vdd vdd vdd vdd vdd en_b vref vdd 0 cdac

* The top plates float while smp is low, and the operating point fails at reltol 1e-4 without
* a dc path. 1 Gohm to vcm drains less than 0.2 percent of the held difference in a run.
rfloatpa topp_a vcm 1g
rfloatna topn_a vcm 1g
rfloatpb topp_b vcm 1g
rfloatnb topn_b vcm 1g

* saved nodes, written by python3 benches/trim_delay.py deck from the core's netlist
.save v(aux_a0) v(aux_a1) v(aux_a2) v(aux_a3) v(aux_a4) v(bna0)
+ v(bna1) v(bna2) v(bna3) v(bna4) v(bna5) v(bna6)
+ v(bna7) v(bna8) v(bpa0) v(bpa1) v(bpa2) v(bpa3)
+ v(bpa4) v(bpa5) v(bpa6) v(bpa7) v(bpa8) v(clocksource)
+ v(en_a) v(en_b) v(innsource) v(inpsource) v(modeflag) v(smp_a)
+ v(supply) v(topn_a) v(topn_b) v(topp_a) v(topp_b) v(trackingflag)
+ v(trk_a) v(vcm) v(vdd) v(vinn) v(vinp) v(xcore.en_a0)
+ v(xcore.en_a1) v(xcore.en_a2) v(xcore.en_a3) v(xcore.en_a4) v(xcore.enb_a0) v(xcore.enb_a1)
+ v(xcore.enb_a2) v(xcore.enb_a3) v(xcore.enb_a4) v(xcore.xbootna_auxnode0) v(xcore.xbootna_auxnode1) v(xcore.xbootna_auxnode2)
+ v(xcore.xbootna_auxnode3) v(xcore.xbootna_auxnode4) v(xcore.xbootna_boost) v(xcore.xbootna_boost0) v(xcore.xbootna_boost1) v(xcore.xbootna_boost2)
+ v(xcore.xbootna_boost3) v(xcore.xbootna_boost4) v(xcore.xbootna_bottom) v(xcore.xbootna_bottom0) v(xcore.xbootna_bottom1) v(xcore.xbootna_bottom2)
+ v(xcore.xbootna_bottom3) v(xcore.xbootna_bottom4) v(xcore.xbootna_cascode) v(xcore.xbootna_cascode0) v(xcore.xbootna_cascode1) v(xcore.xbootna_cascode2)
+ v(xcore.xbootna_cascode3) v(xcore.xbootna_cascode4) v(xcore.xbootna_gate) v(xcore.xbootna_gate0) v(xcore.xbootna_gate1) v(xcore.xbootna_gate2)
+ v(xcore.xbootna_gate3) v(xcore.xbootna_gate4) v(xcore.xbootna_hold) v(xcore.xbootna_kick0) v(xcore.xbootna_kick1) v(xcore.xbootna_kick2)
+ v(xcore.xbootna_kick3) v(xcore.xbootna_kick4) v(xcore.xbootna_node0) v(xcore.xbootna_node1) v(xcore.xbootna_node2) v(xcore.xbootna_node3)
+ v(xcore.xbootna_node4) v(xcore.xbootna_node5) v(xcore.xbootna_node6) v(xcore.xbootna_node7) v(xcore.xbootna_node8) v(xcore.xbootna_pgate)
+ v(xcore.xbootna_pgate0) v(xcore.xbootna_pgate1) v(xcore.xbootna_pgate2) v(xcore.xbootna_pgate3) v(xcore.xbootna_pgate4) v(xcore.xbootna_trkb)
+ v(xcore.xbootpa_auxnode0) v(xcore.xbootpa_auxnode1) v(xcore.xbootpa_auxnode2) v(xcore.xbootpa_auxnode3) v(xcore.xbootpa_auxnode4) v(xcore.xbootpa_boost)
+ v(xcore.xbootpa_boost0) v(xcore.xbootpa_boost1) v(xcore.xbootpa_boost2) v(xcore.xbootpa_boost3) v(xcore.xbootpa_boost4) v(xcore.xbootpa_bottom)
+ v(xcore.xbootpa_bottom0) v(xcore.xbootpa_bottom1) v(xcore.xbootpa_bottom2) v(xcore.xbootpa_bottom3) v(xcore.xbootpa_bottom4) v(xcore.xbootpa_cascode)
+ v(xcore.xbootpa_cascode0) v(xcore.xbootpa_cascode1) v(xcore.xbootpa_cascode2) v(xcore.xbootpa_cascode3) v(xcore.xbootpa_cascode4) v(xcore.xbootpa_gate)
+ v(xcore.xbootpa_gate0) v(xcore.xbootpa_gate1) v(xcore.xbootpa_gate2) v(xcore.xbootpa_gate3) v(xcore.xbootpa_gate4) v(xcore.xbootpa_hold)
+ v(xcore.xbootpa_kick0) v(xcore.xbootpa_kick1) v(xcore.xbootpa_kick2) v(xcore.xbootpa_kick3) v(xcore.xbootpa_kick4) v(xcore.xbootpa_node0)
+ v(xcore.xbootpa_node1) v(xcore.xbootpa_node2) v(xcore.xbootpa_node3) v(xcore.xbootpa_node4) v(xcore.xbootpa_node5) v(xcore.xbootpa_node6)
+ v(xcore.xbootpa_node7) v(xcore.xbootpa_node8) v(xcore.xbootpa_pgate) v(xcore.xbootpa_pgate0) v(xcore.xbootpa_pgate1) v(xcore.xbootpa_pgate2)
+ v(xcore.xbootpa_pgate3) v(xcore.xbootpa_pgate4) v(xcore.xbootpa_trkb) v(xcore.xenablea_stack0) v(xcore.xenablea_stack1) v(xcore.xenablea_stack2)
+ v(xcore.xenablea_stack3) v(xcore.xenablea_stack4) v(xcore.xtopa_boost) v(xcore.xtopa_bottom) v(xcore.xtopa_cascode) v(xcore.xtopa_gate)
+ v(xcore.xtopa_hold) v(xcore.xtopa_hold_r) v(xcore.xtopa_lag) v(xcore.xtopa_lag_a) v(xcore.xtopa_lag_b) v(xcore.xtopa_lag_r)
+ v(xcore.xtopa_pgate) v(xcore.xtopa_smpb) v(xcore.xtopb_gate)
* end of saved nodes
.control
set wr_vecnames
set wr_singlescale

* The 50 ps step limit only applies to the smooth ramp, since edges set their own steps.
* At ss_cold and -40 C the driven bottom plates still move the held charge 1.6 ns after tsample
* (up to 0.18 ps of weight), so it is read from 2.2 ns, where a read from 2.8 ns gives the same
* weights to 0.01 ps.
let tsample = 4.35e-9
let preroll = 1.6e-9
let rampstart = tsample - preroll + 0.3e-9
let before = tsample - 0.1e-9
let heldfrom = tsample + 2.2e-9
let stoptime = tsample + 2.35e-9
let gridstart = 4.05e-9
let gridstop = 4.65e-9
alterparam tsample=$&tsample
alterparam preroll=$&preroll
alterparam gridstart=$&gridstart
alterparam gridstop=$&gridstop

* gain from the sampled input to the held top plates of the tracking channel, code 0
alterparam direction=0
alterparam level=0.1
reset
tran 50p $&stoptime
let mode = v(modeflag)[0]
set runmode = $&mode
let tracking = floor(v(trackingflag)[0] + 0.5)

* Tracking channels. A converting channel's top-switch gate never falls, so nothing of that
* channel is measured.
set channels = ( 1 )
if tracking = 2
  set channels = ( 2 )
end
if tracking = 3
  set channels = ( 1 2 )
end
if tracking lt 1 or tracking gt 3
  echo "error: tracking is $&tracking, where 1 (channel a), 2 (channel b) or 3 (both) is needed"
end

echo "trimmode $runmode"
foreach track $channels
  set channel = a
  set topp = topp_a
  set topn = topn_a
  set topgate = xcore.xtopa_gate
  if $track = 2
    set channel = b
    set topp = topp_b
    set topn = topn_b
    set topgate = xcore.xtopb_gate
  end
  meas tran heldp avg v($topp) from=$&heldfrom to=$&stoptime
  meas tran heldn avg v($topn) from=$&heldfrom to=$&stoptime
  meas tran levelp find v(inpsource) at=$&before
  meas tran leveln find v(innsource) at=$&before
  let levelin = levelp - leveln
  let held = (heldp - heldn)*1e6
  meas tran supplylevel find v(supply) at=$&rampstart
  let halfsupply = supplylevel/2
  meas tran nominal when v(clocksource)=$&halfsupply rise=2
  let gridfrom = (gridstart - nominal)*1e12
  let gridto = (gridstop - nominal)*1e12
  let rampfrom = (tsample - preroll - nominal)*1e12
  echo "trimlevel $channel $&levelin $&held"
  echo "trimgrid $channel $&gridfrom $&gridto"
  echo "trimramp $channel $&rampfrom"
  if $runmode = 3
    let sampleafter = (tsample - nominal)*1e12
    echo "trimsample $channel $&sampleafter"
  end
end
destroy all
alterparam level=0

* codes of each run: all 32, the codes on either side of every carry, the device stress set,
* or the codes of the skew search's delay table
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set directions = ( 1 -1 )
if $runmode = 1
  * carry codes, written by python3 benches/trim_delay.py deck
  set codes = ( 0 3 4 7 8 11 12 15 16 19 20 23 24 27 28 )
end
if $runmode = 2
  set codes = ( 0 31 21 )
end
if $runmode = 3
  set codes = ( 0 1 2 4 8 16 31 )
end

* The bench command starts parts of the loop at once and merges their logs. A part takes
* every run whose count modulo runparts is runpart.
set runpart = 0
set runparts = 1
let turn = 0
foreach direction $directions
  foreach code $codes
    * modes 0 and 3 take code 0 both ways and the other codes rising only, since the rising ramps
    * alone give the delays within 0.055 ps of both ramps on the extracted core at every corner and
    * temperature, for half the runs
    let wanted = 1
    if $runmode = 0 or $runmode = 3
      if $direction lt 0 and $code gt 0
        let wanted = 0
      end
    end
    if wanted = 0
      continue
    end
    if turn = $runpart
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
      if $runmode = 2
        * inputs held at 2 Vppd, either sign
        alterparam direction=0
        alterparam level=$direction
      else
        alterparam direction=$direction
      end
      reset
      tran 50p $&stoptime

      * node voltages for the device check at codes 0, 21 and 31
      foreach track $channels
      set channel = a
      set topp = topp_a
      set topn = topn_a
      set topgate = xcore.xtopa_gate
      if $track = 2
        set channel = b
        set topp = topp_b
        set topn = topn_b
        set topgate = xcore.xtopb_gate
      end
      if $runmode = 2
        set nodefile = dr7_{$channel}_{$direction}_{$code}.txt
        wrdata $nodefile all
        echo "trimstress $channel $direction $code"
      else
        if $runmode lt 3
          if word = 0 or word = 21 or word = 31
            set nodefile = stress_{$channel}_{$direction}_{$code}.txt
            wrdata $nodefile all
          end
        end

        meas tran heldp avg v($topp) from=$&heldfrom to=$&stoptime
        meas tran heldn avg v($topn) from=$&heldfrom to=$&stoptime
        meas tran supplylevel find v(supply) at=$&rampstart
        let halfsupply = supplylevel/2
        meas tran nominal when v(clocksource)=$&halfsupply rise=2
        * high level before the clock edge, since at ff_hot and -40 C the gate starts to fall before tsample
        meas tran gatehigh find v($topgate) at=$&gridstart
        let halfgate = gatehigh/2
        meas tran edge when v($topgate)=$&halfgate fall=1
        meas tran startp find v(inpsource) at=$&rampstart
        meas tran startn find v(innsource) at=$&rampstart
        meas tran stopp find v(inpsource) at=$&before
        meas tran stopn find v(innsource) at=$&before
        meas tran nodep find v(vinp) at=$&before
        meas tran noden find v(vinn) at=$&before
        let slope = ((stopp - stopn) - (startp - startn))/((before - rampstart)*1e9)
        let held = (heldp - heldn)*1e6
        let lateness = (edge - nominal)*1e12
        * lag of the input node behind the source, in ps for either ramp direction
        let lag = ((stopp - stopn) - (nodep - noden))/slope*1e3
        echo "trimrun $channel $direction $code $&held $&lateness $&slope $&lag"
      end
      end
      destroy all
    end
    let turn = turn + 1
    if turn = $runparts
      let turn = 0
    end
  end
end
rusage all
.endc
.end
