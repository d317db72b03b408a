integrator_settle: step response of one integrator in its transfer phase
.option num_threads=1
.option method=gear reltol=1e-4

* The transfer phase of a clock at fclk ends half a period less the clear gap after
* the step; 3.3 ns is the gap at slow (clockgen bench).
.param fclock={fclk}
.csparam tphase_end={10n + 0.5/fclock - 3.3n}

* supplies
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
xbias vbp vbpc vbnc vbn vcm vcmi vddb 0 bias

* transfer phase held static: p2 for stage 1, p1 for stage 2
.param phase1 = {stage == 2 ? 1 : 0}
ep1 p1 0 vddo 0 {phase1}
ep1b p1b 0 vddo 0 {1 - phase1}
ep2 p2 0 vddo 0 {1 - phase1}
ep2b p2b 0 vddo 0 {phase1}

* amplifier under test
xota vgp vgn outp outn cmc vbp vbpc vbnc vbn vddo 0 ota
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vddo 0 cmfb

* Step sources: the weight top plates of stage 1 fall by vref/2 a side, the sampled
* plate of stage 2 falls by 0.15 V a side. Edges are 200 ps at 10 ns.
.param vreference={vref}
* step_scale enlarges the step for the model's slew estimate (measure.model).
.param step_scale = 1
.param step = {step_scale*(stage == 2 ? 0.15 : vreference/2)}
vstepp stepp vcm pwl(0 {-step} 10n {-step} 10.2n 0)
vstepn stepn vcm pwl(0 {step} 10n {step} 10.2n 0)

* DC paths for the virtual grounds and the control node. They are 1 Mohm in the operating
* point and become 1 Tohm after 1 ns, so they cannot pull the integrator during the step.
bocm ocm 0 v=0.5*(v(outp)+v(outn))
bservo_cm nservo 0 v=v(vbn)+0.4*tanh(100*(v(ocm)-v(vcm)))
bdcc cmc nservo i=(v(cmc)-v(nservo))/(time < 1n ? 1e6 : 1e12)
bdcp vgp vcmi i=(v(vgp)-v(vcmi))/(time < 1n ? 1e6 : 1e12)
bdcn vgn vcmi i=(v(vgn)-v(vcmi))/(time < 1n ? 1e6 : 1e12)

* wiring estimates
xwgp vgp 0 cap_cmim w=5.7u l=5.7u
xwgn vgn 0 cap_cmim w=5.7u l=5.7u
xwop outp 0 cap_cmim w=8.1u l=8.1u
xwon outn 0 cap_cmim w=8.1u l=8.1u

* switches as sized in the biquad and, lumped for the twelve pairs, in the weight array
.if (stage == 1)

* stage 1: integrates in p2, holds in p1
xdp outp vgn cap_cmim w=3u l=3u m=305
xdn outn vgp cap_cmim w=3u l=3u m=305

* weight bottom plates, 78 units a side, tops shorted in p2
xswbp vgp wbp p2 p2b vddo 0 tgate wn=9.6u wp=3.6u
xswbn vgn wbn p2 p2b vddo 0 tgate wn=9.6u wp=3.6u
xsrbp wbp vcmi p1 p1b vddo 0 tgate wn=9.6u wp=3.6u
xsrbn wbn vcmi p1 p1b vddo 0 tgate wn=9.6u wp=3.6u
xwtp wtp wbp cap_cmim w=3u l=3u m=78
xwtn wtn wbn cap_cmim w=3u l=3u m=78
* The top-plate short is split into two halves that meet at a stepped source, so that the
* top plates fall from the reference levels to their shorted level through the switch.
* Each half is twice the lumped short (6u and 108u), so the pair has its resistance.
xshortp wtp stepn p2 p2b vddo 0 tgate wn=12u wp=216u
xshortn wtn stepp p2 p2b vddo 0 tgate wn=12u wp=216u
xsrtp wtp vcm p1 p1b vddo 0 tgate wn=96u wp=144u
xsrtn wtn vcm p1 p1b vddo 0 tgate wn=96u wp=144u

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

* C, 27 units sampled from the output, bottom plate to the stage 2 virtual ground in p1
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
xsctp ctp stepn p1 p1b vddo 0 tgate wn=24u wp=34u
xsctn ctn stepp p1 p1b vddo 0 tgate wn=24u wp=34u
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

* external load, 1 pF a side
xlp outp 0 cap_cmim w=25.8u l=25.8u
xln outn 0 cap_cmim w=25.8u l=25.8u

.endif

.control
set noaskquit
tran 10p 110n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
let points = length(vod)
let before = vod[900]
let final = vod[points-1]
let band = 0.0005*abs(final - before)
let last_out = -1
let j = points - 1
while j >= 0
  if abs(vod[j] - final) > band
    let last_out = time[j]
    let j = -1
  end
  let j = j - 1
end
wrdata integrator_settle_wave vod
if abs(final - before) < 10m
  echo "integrator_settle: output step too small"
  quit 1
end
let settle = (last_out - 10n)/1n
echo "settle_ns = $&settle"

* error left when the transfer phase of a clock at fclk ends
let index = floor(tphase_end/10p)
let end_error = 100*(vod[index] - final)/(final - before)
echo "end_error_pct = $&end_error"
.endc
.end
