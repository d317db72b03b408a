model ota_dc: differential input against output of the OTA at DC
.option num_threads=1
.option reltol=1e-6

vddo vddo 0 {vdd}
xbias vbp vbpc vbnc vbn vcm vcmi vddo 0 bias
xota vgp vgn outp outn cmc vbp vbpc vbnc vbn vddo 0 ota

* The switched common-mode loop has no DC path, so a servo on the control gate holds the
* output common mode at VCM. A second servo moves the inputs about VCMI until the
* differential output reaches the target.
vtarget target 0 0
bcm cmc 0 v = v(vbn) + 0.4*tanh(100*(0.5*(v(outp) + v(outn)) - v(vcm)))
bvid vid 0 v = 0.01*tanh(100*(v(target) - v(outp) + v(outn)))
bvgp vgp 0 v = v(vcmi) + 0.5*v(vid)
bvgn vgn 0 v = v(vcmi) - 0.5*v(vid)

.control
set noaskquit
echo "vod_v vid_v" > ota_dc.txt
foreach target -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  alter vtarget dc = $target
  op
  let vod = v(outp) - v(outn)
  let vid = v(vgp) - v(vgn)
  echo "$&vod $&vid" >> ota_dc.txt
end
.endc
.end
