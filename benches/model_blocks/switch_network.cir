* The analog blocks around a piezo that the run adds, with the bench inductor and storage
* and the logic's lines from the bench. The detector's output is loaded but not used, so pk
* stays low and the latches stay where the run sets them.
.param vpeak=2.8

* INDUCTOR, STORAGE, SUPPLIES, BIAS
XL vx lx inductor
XS vout 0 storage
.ic v(xs.nc)={vdd}
VCORE vcore_src 0 {vcore}
RCORE vcore_src vcore 10
IBIAS vout ibias 100n

* BLOCKS
XNVC pa pb vrec 0 nvc
XPS pa pb vrec vx lx vout 0 vcore rst_n pk zc sc_done in_sc cmp_en pd_arm power_stage
XZC vx vout 0 ib_cmp cmp_en zc zc_comparator
XPD vrec vout 0 ib_pd pd_arm pk_detector peak_detector
XSNS vrec pk in_sc track_a track_b swap strobe vout 0 vcore ib_ps up power_sense
XBIAS ibias vout 0 ib_cmp ib_pd ib_ps bias_mirror

* LOGIC SIDE
VRST rst_src 0 {vcore}
RRST rst_src rst_n 1k
VSCD scd_src 0 0
RSCD scd_src sc_done 1k
VTRA tra_src 0 0
RTRA tra_src track_a 1k
VTRB trb_src 0 0
RTRB trb_src track_b 1k
VSWP swp_src 0 0
RSWP swp_src swap 1k
VSTB stb_src 0 0
RSTB stb_src strobe 1k
VPK pk_src 0 0
RPK pk_src pk 1k
CPKD pk_detector 0 50f
CINSC in_sc 0 20f
CUP up 0 20f

* power-on reset released, M3 held off at the operating point
.ic v(xps.g3)={vdd} v(xps.porc)={vdd}

.options method=gear reltol=1e-4 rshunt=1e11 gmin=1e-10

