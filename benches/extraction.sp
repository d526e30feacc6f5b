extraction: code 64 at 52 Hz, rated drive, two half-cycles from the open circuit before a peak
.include benches/board.inc
.include benches/harvester_conditions.inc
.include ip/ssece_logic.spice
.include ip/ssece.spice
.model ssece_ctrl_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/reset_ctrl.vvp"])
.param code=64 search=0 wsel=3 hold_reset=1
* settled peak of the piezo; the harvester is linear, so drive and start state scale the whole orbit
.param peak=2.8 scale={peak/2.8}
XH pa pb harvester amp={open_c64_amp*scale} freq=52 phase={open_c64_phase}
+ vcm={open_c64_vcm*scale} im={open_c64_im*scale} vp={open_c64_vp*scale}
* the third pk comes up to about 0.2 ms after its peak
.param tstop={open_c64_lead+2*open_c64_half+0.3m}
.include benches/common_top.inc

* The latches start in OC with the storage charged. IQ steps the piezo voltage in slowly
* enough that M1's gate follows vrec through its 1 Mohm.
.ic v(xip.xps.s0)={vdd} v(xip.xps.s0b)=0 v(xip.xps.s1)=0 v(xip.xps.s1b)={vdd}
.ic v(xip.xps.g3)={vdd} v(xip.xps.porc)={vdd}
.csparam tstop={tstop}

.control
set num_threads=1
save v(pa) v(pb) v(xip.vrec) v(vx) v(lx) v(vout) i(l.xl.lx) v(xip.pk) v(xip.xps.s0) v(xip.xps.s1)
+ v(xip.xps.g3) @n.xip.xps.xm1.nsg13_hv_pmos[ids] @n.xip.xps.xm1n.nsg13_hv_nmos[ids]
+ @n.xip.xps.xm2.nsg13_hv_nmos[ids] @n.xip.xps.xm3.nsg13_hv_pmos[ids] @n.xip.xps.xm4a.nsg13_hv_nmos[ids]
tran 2n $&tstop 0 4u

let vdd_now = v(vout)[0]
let cp = 24e-9
let i3 = @n.xip.xps.xm3.nsg13_hv_pmos[ids]
let pout = v(vout)*i3
let vpz = v(pa)-v(pb)

* PEAKS
let tpk1 = -1
let tpk2 = -1
let tpk3 = -1
meas tran tpk1 when v(xip.pk)=vdd_now/2 rise=1
meas tran tpk2 when v(xip.pk)=vdd_now/2 rise=2
meas tran tpk3 when v(xip.pk)=vdd_now/2 rise=3
meas tran vpk1 find vpz at=tpk1
meas tran vpk2 find vpz at=tpk2

* M3 OFF AFTER EACH TRANSFER
meas tran toff1 when v(xip.xps.g3)=vdd_now/2 rise=1 from=tpk1
meas tran toff2 when v(xip.xps.g3)=vdd_now/2 rise=1 from=tpk2
meas tran ipk1 max i(l.xl.lx) from=tpk1 to=toff1
meas tran ipk2 max i(l.xl.lx) from=tpk2 to=toff2
meas tran ioff1 find i(l.xl.lx) at=toff1
meas tran ioff2 find i(l.xl.lx) at=toff2
meas tran vres1 find vpz at=toff1
meas tran vres2 find vpz at=toff2

* ENERGY INTO STORAGE THROUGH M3, PEAK TO PEAK
meas tran eout1 integ pout from=tpk1 to=tpk2
meas tran eout2 integ pout from=tpk2 to=tpk3
meas tran vrec_max max v(xip.vrec)

* RECORD FOR THE LOSS SHARES
wrdata extraction_record.txt v(pa) v(pb) v(xip.vrec) v(vx) v(lx) v(vout) i(l.xl.lx) v(xip.pk)
+ v(xip.xps.s0) v(xip.xps.s1) @n.xip.xps.xm1.nsg13_hv_pmos[ids] @n.xip.xps.xm1n.nsg13_hv_nmos[ids]
+ @n.xip.xps.xm2.nsg13_hv_nmos[ids] @n.xip.xps.xm3.nsg13_hv_pmos[ids] @n.xip.xps.xm4a.nsg13_hv_nmos[ids]

if tpk3 > 0
  let ein1 = 0.5*cp*vpk1^2
  let ein2 = 0.5*cp*vpk2^2
  let eff1 = 100*eout1/ein1
  let eff2 = 100*eout2/ein2
  let eff = eff1
  if eff2 < eff1
    let eff = eff2
  end
  let res1 = 100*abs(ioff1)/ipk1
  let res2 = 100*abs(ioff2)/ipk2
  let res = res1
  if res2 > res1
    let res = res2
  end
  let vres = abs(vres1)
  if abs(vres2) > vres
    let vres = abs(vres2)
  end
  let ecycle = 1e9*(eout1 + eout2)
  echo "efficiency_pct = $&eff"
  echo "zcc_residual_pct = $&res"
  echo "efficiency_1_pct = $&eff1"
  echo "efficiency_2_pct = $&eff2"
  echo "peak_v = $&vpk1"
  echo "residual_v = $&vres"
  echo "vrec_max_v = $&vrec_max"
  let ipk_ma = 1000*ipk1
  echo "inductor_peak_ma = $&ipk_ma"
  echo "energy_cycle_nj = $&ecycle"
else
  echo "extraction: fewer than three peaks, no figure"
end
.endc
.end
