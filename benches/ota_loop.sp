ota_loop: OTA and CMFB in one integrator, static clock phases
.option num_threads=1
.csparam stage_number={stage}

* supplies
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
xbias vbp vbpc vbnc vbn vcm vcmi vddb 0 bias

* static clock phases, set in the control section
ep1 p1 0 vddo 0 1
ep1b p1b 0 vddo 0 0
ep2 p2 0 vddo 0 0
ep2b p2b 0 vddo 0 1

* amplifier under test, with loop breaks at its input gates and its control gate
xota gp gn outp outn cmco vbp vbpc vbnc vbn vddo 0 ota
xcmfb outp outn cmcf vcm vbn p1 p1b p2 p2b vddo 0 cmfb
vinjp gp vgp dc 0 ac 0
vinjn gn vgn dc 0 ac 0
iinjp 0 vgp dc 0 ac 0
iinjn 0 vgn dc 0 ac 0
vinjc cmco cmcf dc 0 ac 0
iinjc 0 cmcf dc 0 ac 0

* DC paths for nodes that only capacitors reach in a static phase. Each is 1 Mohm in the
* operating point and 1e15 ohm in the AC analysis, where it acts far below 1 Hz. Two servos
* set the operating point only: one holds the output common mode at VCM through the control
* node, the other sets the differential output to a point of the swing through the virtual
* grounds. Their sensing nodes are grounded through 1 ohm in the AC analysis.
bocm ocm 0 v=0.5*(v(outp)+v(outn))
rsense_cm ocm ocm_dc 1 ac=1e15
rground_cm ocm_dc 0 1e15 ac=1
bservo_cm nservo 0 v=v(vbn)+0.4*tanh(100*(v(ocm_dc)-v(vcm)))
rdcc cmcf nservo 1e6 ac=1e15
bod od 0 v=v(outp)-v(outn)
rsense_dm od od_dc 1 ac=1e15
rground_dm od_dc 0 1e15 ac=1
vtarget target 0 dc 0
bservo_dm sdm 0 v=0.02*tanh(50*(v(target)-v(od_dc)))
brefp refp 0 v=v(vcmi)+0.5*v(sdm)
brefn refn 0 v=v(vcmi)-0.5*v(sdm)
rdcp vgp refp 1e6 ac=1e15
rdcn vgn refn 1e6 ac=1e15

* wiring estimates
xwgp vgp 0 cap_cmim w=5.7u l=5.7u
xwgn vgn 0 cap_cmim w=5.7u l=5.7u
xwop outp 0 cap_cmim w=8.1u l=8.1u
xwon outn 0 cap_cmim w=8.1u l=8.1u

* Switch sizes give about 1 kohm (300 ohm on A) at slow at each node's own voltage:
* 2.2u at the 0.3 V side, 25u at mid-rail (100u on A), mainly PMOS for the top-plate short.
.if (stage == 1)

* stage 1: integrates in p2, holds in p1
xdp outp vgn cap_cmim w=3u l=3u m=305
xdn outn vgp cap_cmim w=3u l=3u m=305

* weight bottom plates, 78 units a side, tops shorted in p2
* Each switch stands for the twelve pairs' switches in parallel.
xswbp vgp wbp p2 p2b vddo 0 tgate wn=9.6u wp=3.6u
xswbn vgn wbn p2 p2b vddo 0 tgate wn=9.6u wp=3.6u
xsrbp wbp vcmi p1 p1b vddo 0 tgate wn=9.6u wp=3.6u
xsrbn wbn vcmi p1 p1b vddo 0 tgate wn=9.6u wp=3.6u
xwtp wtp wbp cap_cmim w=3u l=3u m=78
xwtn wtn wbn cap_cmim w=3u l=3u m=78
xshort wtp wtn p2 p2b vddo 0 tgate wn=6u wp=108u
xsrtp wtp vcm p1 p1b vddo 0 tgate wn=96u wp=144u
xsrtn wtn vcm p1 p1b vddo 0 tgate wn=96u wp=144u
rdctp wtp vcm 1e6 ac=1e15
rdctn wtn vcm 1e6 ac=1e15

* A, 117 units, its far plate on the stage 2 output in p2 (shown as a source at VCM)
* and on VCM in p1
eout2 out2 0 vcm 0 1
xsap vgp abp p2 p2b vddo 0 tgate wn=9.6u wp=0.3u
xsan vgn abn p2 p2b vddo 0 tgate wn=9.6u wp=0.3u
xsrap abp vcmi p1 p1b vddo 0 tgate wn=9.6u wp=0.3u
xsran abn vcmi p1 p1b vddo 0 tgate wn=9.6u wp=0.3u
xap abp aip cap_cmim w=3u l=3u m=117
xan abn ain cap_cmim w=3u l=3u m=117
xsaop aip out2 p2 p2b vddo 0 tgate wn=110u wp=138u
xsaon ain out2 p2 p2b vddo 0 tgate wn=110u wp=138u
xsraop aip vcm p1 p1b vddo 0 tgate wn=110u wp=138u
xsraon ain vcm p1 p1b vddo 0 tgate wn=110u wp=138u

* C, 27 units sampled from the output, bottom plate to the stage 2 virtual ground in p1 (shown at VCMI)
xsctp outp ctp p2 p2b vddo 0 tgate wn=24u wp=34u
xsctn outn ctn p2 p2b vddo 0 tgate wn=24u wp=34u
xsrctp ctp vcm p1 p1b vddo 0 tgate wn=24u wp=34u
xsrctn ctn vcm p1 p1b vddo 0 tgate wn=24u wp=34u
xcp ctp cbp cap_cmim w=3u l=3u m=27
xcn ctn cbn cap_cmim w=3u l=3u m=27
xscbp cbp vcmi p2 p2b vddo 0 tgate wn=2.4u wp=0.3u
xscbn cbn vcmi p2 p2b vddo 0 tgate wn=2.4u wp=0.3u
xsvbp cbp vcmi p1 p1b vddo 0 tgate wn=2.4u wp=0.3u
xsvbn cbn vcmi p1 p1b vddo 0 tgate wn=2.4u wp=0.3u

.else

* stage 2: integrates in p1, holds in p2
xbp outp vgn cap_cmim w=3u l=3u m=83
xbn outn vgp cap_cmim w=3u l=3u m=83

* C, 27 units, top plate on the stage 1 output in p2 (shown at VCM) and on VCM in p1
xscbp vgp cbp p1 p1b vddo 0 tgate wn=2.4u wp=0.3u
xscbn vgn cbn p1 p1b vddo 0 tgate wn=2.4u wp=0.3u
xsrbp cbp vcmi p2 p2b vddo 0 tgate wn=2.4u wp=0.3u
xsrbn cbn vcmi p2 p2b vddo 0 tgate wn=2.4u wp=0.3u
xcp ctp cbp cap_cmim w=3u l=3u m=27
xcn ctn cbn cap_cmim w=3u l=3u m=27
xsctp ctp vcm p1 p1b vddo 0 tgate wn=24u wp=34u
xsctn ctn vcm p1 p1b vddo 0 tgate wn=24u wp=34u
eout1 out1 0 vcm 0 1
xsstp ctp out1 p2 p2b vddo 0 tgate wn=24u wp=34u
xsstn ctn out1 p2 p2b vddo 0 tgate wn=24u wp=34u

* F, 6 units of damping, across the integrator in p1
xsftp outp ftp p1 p1b vddo 0 tgate wn=5.4u wp=8.6u
xsftn outn ftn p1 p1b vddo 0 tgate wn=5.4u wp=8.6u
xsrftp ftp vcm p2 p2b vddo 0 tgate wn=5.4u wp=8.6u
xsrftn ftn vcm p2 p2b vddo 0 tgate wn=5.4u wp=8.6u
xfp ftp fbp cap_cmim w=3u l=3u m=6
xfn ftn fbn cap_cmim w=3u l=3u m=6
xsfbp fbp vgn p1 p1b vddo 0 tgate wn=0.6u wp=0.3u
xsfbn fbn vgp p1 p1b vddo 0 tgate wn=0.6u wp=0.3u
xsrfbp fbp vcmi p2 p2b vddo 0 tgate wn=0.6u wp=0.3u
xsrfbn fbn vcmi p2 p2b vddo 0 tgate wn=0.6u wp=0.3u

* A, 117 units, from the output to the stage 1 virtual ground in p2 (shown at VCMI),
* both plates on the common-mode levels in p1
evg1 vg1 0 vcmi 0 1
xsaop outp aip p2 p2b vddo 0 tgate wn=110u wp=138u
xsaon outn ain p2 p2b vddo 0 tgate wn=110u wp=138u
xsraop aip vcm p1 p1b vddo 0 tgate wn=110u wp=138u
xsraon ain vcm p1 p1b vddo 0 tgate wn=110u wp=138u
xap aip abp cap_cmim w=3u l=3u m=117
xan ain abn cap_cmim w=3u l=3u m=117
xsap abp vg1 p2 p2b vddo 0 tgate wn=9.6u wp=0.3u
xsan abn vg1 p2 p2b vddo 0 tgate wn=9.6u wp=0.3u
xsrap abp vcmi p1 p1b vddo 0 tgate wn=9.6u wp=0.3u
xsran abn vcmi p1 p1b vddo 0 tgate wn=9.6u wp=0.3u

* external load, 1 pF a side, removed by opening its resistor
xlp outp ldp cap_cmim w=25.8u l=25.8u
xln outn ldn cap_cmim w=25.8u l=25.8u
rldp ldp 0 1e15
rldn ldn 0 1e15

.endif

.control
set noaskquit
let gain_min = 1e9
let pm_min = 1e9
let cm_pm_min = 1e9
let failed = 0
let gain_db = 0
let fc_dm = -1
let pm_dm = 0
let fc_cm = -1
let pm_cm = 0
let lf = 0
let npoints = 0
let j = 0
let y0 = 0
let y1 = 0
let fraction = 0
let pm_here = 0
let transfer = 0
let phase1_high = 0
let phase2_high = 0
let iota = 0
let ibias = 0
let vod_value = 0
let ocm_err = 0
let m = 0
let target_value = 0
let vid_value = 0
let offset = 0

* differential output swing, 0.15 V a side in stage 1 and 0.125 V in stage 2
if stage_number = 1
  let ncase = 2
  let swing = 0.3
else
  let ncase = 4
  let swing = 0.25
end

* cases: even ones are the transfer phase; stage 2 adds the 1 pF loads from case 2 on
let k = 0
while k < ncase
  let transfer = (k % 2) eq 0
  if stage_number = 1
    let phase1_high = 1 - transfer
  else
    let phase1_high = transfer
  end
  let phase2_high = 1 - phase1_high
  alter ep1 gain = phase1_high
  alter ep1b gain = phase2_high
  alter ep2 gain = phase2_high
  alter ep2b gain = phase1_high
  if stage_number = 2
    if k < 2
      alter rldp = 1e15
      alter rldn = 1e15
    else
      alter rldp = 1e-3
      alter rldn = 1e-3
    end
  end

  * both ends and the centre of the output swing
  let m = -1
  while m <= 1
    let target_value = m*swing
    alter vtarget dc = target_value
    op
    let iota = -i(vddo)
    let ibias = -i(vddb)
    let vod_value = v(outp) - v(outn)
    let vid_value = v(vgp) - v(vgn)
    let ocm_err = 0.5*(v(outp)+v(outn)) - v(vcm)
    print v(vgp) v(vgn) v(outp) v(outn) v(cmcf) v(vcmi) v(vbn) v(vbnc) v(xota.foldp) v(xota.gatep) >> ota_loop_op.txt

    * Loop gain by double injection, a voltage run and a current run at the same break,
    * combined as T = (Tv*Ti - 1)/(Tv + Ti + 2), which is exact for a single loop.
    * differential loop, broken at the input gates
    alter vinjp acmag = 0.5
    alter vinjn acmag = 0.5
    alter vinjn acphase = 180
    ac dec 20 1 10g
    let tv_dm = -(v(vgp)-v(vgn))/(v(gp)-v(gn))
    let a_dm = (v(outp)-v(outn))/(v(gp)-v(gn))
    set plot_v = $curplot
    alter vinjp acmag = 0
    alter vinjn acmag = 0
    alter iinjp acmag = 0.5
    alter iinjn acmag = 0.5
    alter iinjn acphase = 180
    ac dec 20 1 10g
    let iy = -(i(vinjp)-i(vinjn))
    let ix = 1 - iy
    let ti_dm = ix/iy
    let t_dm = ({$plot_v}.tv_dm*ti_dm - 1)/({$plot_v}.tv_dm + ti_dm + 2)
    let t_dm_db = db(t_dm)
    let t_dm_ph = 180/pi*cph(t_dm)
    let gain_db = db({$plot_v}.a_dm[0])

    * Input-referred offset, from the transfer phase at the centre of the swing, where the
    * servo holds the output near zero through the virtual grounds
    if k = 0
      if m = 0
        let offset = vod_value/abs({$plot_v}.a_dm[0]) - vid_value
      end
    end
    let fc_dm = -1
    let pm_dm = 1e9
    let lf = log10(real(frequency))
    let npoints = length(lf)
    let j = 1
    while j < npoints
      let y0 = t_dm_db[j-1]
      let y1 = t_dm_db[j]
      if y0*y1 <= 0
        let fraction = y0/(y0 - y1)
        let fc_dm = 10^(lf[j-1] + fraction*(lf[j] - lf[j-1]))
        let pm_here = 180 + t_dm_ph[j-1] + fraction*(t_dm_ph[j] - t_dm_ph[j-1])
        if pm_here < pm_dm
          let pm_dm = pm_here
        end
      end
      let j = j + 1
    end
    if fc_dm < 0
      let failed = failed + 1
    end
    wrdata ota_loop_dm_case{$&k}_swing{$&m} t_dm_db t_dm_ph
    alter iinjp acmag = 0
    alter iinjn acmag = 0
    destroy all

    * common-mode loop, broken at the control gate
    alter vinjc acmag = 1
    ac dec 20 1 10g
    let tv_cm = -v(cmcf)/v(cmco)
    set plot_v = $curplot
    alter vinjc acmag = 0
    alter iinjc acmag = 1
    ac dec 20 1 10g
    let iy = -i(vinjc)
    let ix = 1 - iy
    let ti_cm = ix/iy
    let t_cm = ({$plot_v}.tv_cm*ti_cm - 1)/({$plot_v}.tv_cm + ti_cm + 2)
    let t_cm_db = db(t_cm)
    let t_cm_ph = 180/pi*cph(t_cm)
    let fc_cm = -1
    let pm_cm = 1e9
    let lf = log10(real(frequency))
    let npoints = length(lf)
    let j = 1
    while j < npoints
      let y0 = t_cm_db[j-1]
      let y1 = t_cm_db[j]
      if y0*y1 <= 0
        let fraction = y0/(y0 - y1)
        let fc_cm = 10^(lf[j-1] + fraction*(lf[j] - lf[j-1]))
        let pm_here = 180 + t_cm_ph[j-1] + fraction*(t_cm_ph[j] - t_cm_ph[j-1])
        if pm_here < pm_cm
          let pm_cm = pm_here
        end
      end
      let j = j + 1
    end
    if fc_cm < 0
      let failed = failed + 1
    end
    wrdata ota_loop_cm_case{$&k}_swing{$&m} t_cm_db t_cm_ph
    alter iinjc acmag = 0
    destroy all

    echo "case $&k transfer $&transfer vod $&vod_value ocm_err $&ocm_err iota $&iota ibias $&ibias gain $&gain_db fc_dm $&fc_dm pm_dm $&pm_dm fc_cm $&fc_cm pm_cm $&pm_cm vid $&vid_value" >> ota_loop_cases.txt
    if gain_db < gain_min
      let gain_min = gain_db
    end
    if pm_dm < pm_min
      let pm_min = pm_dm
    end
    if pm_cm < cm_pm_min
      let cm_pm_min = pm_cm
    end
    let m = m + 1
  end
  let k = k + 1
end

if failed > 0
  echo "ota_loop: $&failed loop gain curves without a 0 dB crossing"
  quit 1
end
echo "gain_db = $&gain_min"
echo "pm_deg = $&pm_min"
echo "cm_pm_deg = $&cm_pm_min"
let offset_mv = offset*1000
echo "offset_mv = $&offset_mv"
.endc
.end
