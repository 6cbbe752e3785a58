tia shunt-feedback loop gain, tian's double injection
vcc vcc 0 {vdd}
iref vcc iref 100u
xmb iref vbn vbp igd igt vhc vcc 0 mirror_bank
* the driver's diode, which the driver holds, as a plain load on its line
rigd igd 0 2k

* 2 x 50 ohm source, ac-coupled; the loop is also run with the input open,
* where the loop gain is largest
.param rsrc=50
vsp sp 0 dc 0
vsn sn 0 dc 0
rsp sp pp {rsrc}
rsn sn pn {rsrc}
ccp pp inp 1n
ccn pn inn 1n

xtia inp inn outp outn fa fb vbp vcc 0 tia

* loop break, joined as in the top netlist; the sources stay at 0 V and ac 0 until injected
vfba outn fa dc 0
vfbb outp fb dc 0
xfi outp outn bp bn vbp vcc 0 follower_inverter

* current injection at the collector side of each break
iinja 0 outn dc 0 ac 0
iinjb 0 outp dc 0 ac 0

* the sampler itself in track, clock held at the buffer's track levels
vckt ckt 0 {vdd-0.9}
vckh ckh 0 {vdd-1.3}
xsef bp bn hp hn ckt ckh igt vhc vcc 0 sef
chp hp 0 50f
chn hn 0 50f

.option reltol=1e-4 method=gear
.nodeset v(vbn)=1.35 v(vbp)=1.35 v(xmb.pdp)={vdd-0.85} v(xmb.wa)=0.8 v(xmb.m0d)=0.42 v(xmb.vgn)=0.42 v(iref)=1.45 v(xmb.pd0)={vdd-0.9} v(outp)={vdd-0.4} v(outn)={vdd-0.4} v(bp)={vdd-0.12} v(bn)={vdd-0.12}

.control
set num_threads=1
op
let itia_ma=(@q.xtia.xta.qnpn13g2[ic]+@q.xtia.xtb.qnpn13g2[ic])*1e3
echo "tia_supply_ma = $&itia_ma"

* ac1, ac2 with the 50 ohm source; ac3, ac4 with the input open
foreach source 50 1e9
  alterparam rsrc=$source
  reset
  alter @iinja[acmag]=0
  alter @iinjb[acmag]=0
  alter @vfba[acmag]=1
  alter @vfbb[acmag]=1
  alter @vfbb[acphase]=180
  ac dec 50 10meg 500g
  let tv=-(v(outn)-v(outp))/(v(fa)-v(fb))
  alter @vfba[acmag]=0
  alter @vfbb[acmag]=0
  alter @iinja[acmag]=1
  alter @iinjb[acmag]=1
  alter @iinjb[acphase]=180
  ac dec 50 10meg 500g
  let ja=i(vfba)
  let jb=i(vfbb)
  let ti=(2-ja+jb)/(ja-jb)
end

* tian's loop gain, positive real for negative feedback
let t50=(ac1.tv*ac2.ti-1)/(ac1.tv+ac2.ti+2)
let topen=(ac3.tv*ac4.ti-1)/(ac3.tv+ac4.ti+2)
let g50=db(t50)
let gopen=db(topen)
let p50=180/pi*cph(t50)
let popen=180/pi*cph(topen)
meas ac loop_gain_db find gopen at=100meg
let peak50=vecmax(g50)
let peakopen=vecmax(gopen)
echo "loop_gain_peak_source_db = $&peak50"
echo "loop_gain_peak_open_db = $&peakopen"

* phase margin at every unity crossing of both loops, the smallest is kept
* with no crossing nothing is printed, so the figure is missing and the row fails
let f=frequency
let n=length(f)
let pm=1e9
let fu=0
let k=1
while k < n
  let g0=g50[k-1]
  let g1=g50[k]
  if g0*g1 <= 0
    if g0 <> g1
      let w=g0/(g0-g1)
      let mx=180+p50[k-1]+w*(p50[k]-p50[k-1])
      if mx < pm
        let pm=mx
        let fu=real(f[k-1])+w*(real(f[k])-real(f[k-1]))
      end
    end
  end
  let g0=gopen[k-1]
  let g1=gopen[k]
  if g0*g1 <= 0
    if g0 <> g1
      let w=g0/(g0-g1)
      let mx=180+popen[k-1]+w*(popen[k]-popen[k-1])
      if mx < pm
        let pm=mx
        let fu=real(f[k-1])+w*(real(f[k])-real(f[k-1]))
      end
    end
  end
  let k=k+1
end

if pm < 1e8
  let unity=fu/1e9
  echo "unity_ghz = $&unity"
  echo "phase_margin_deg = $&pm"
else
  echo "loop gain never reaches unity, no phase margin"
end
.endc
.end
