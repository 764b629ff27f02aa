* H-bridge block bench: passive discharge held in DIS, both polarities

.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include /work/main/analog/level_shifter.spice
.include /work/main/analog/gate_rails.spice
.include /work/main/analog/hbridge.spice
.include /work/main/analog/switch_array.spice
.options method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 itl1=1000
.nodeset v(xa.vgh)=2.7 v(xb.vgh)=2.7 v(xa.vgl)=0.8 v(xb.vgl)=0.8
.nodeset v(stim_a)={vdd} v(ret_a)={vdd} v(stim_b)={vdd} v(ret_b)={vdd}

* supplies
Vvddl vddl 0 {vddl}
Vdd_a vdd_a 0 {vdd}
Vdd_b vdd_b 0 {vdd}

* rail bias, 1 uA sunk as the bias block does
Ibr_a ibr_a 0 1u
Rbr_a ibr_a 0 100meg
Ibr_b ibr_b 0 1u
Rbr_b ibr_b 0 100meg

* Each double layer is an uncharged 10 nF in series with a source that steps
* to 0.5 V at 60 us, after the rails have settled. From then on this is a
* 10 nF charged to 0.5 V in the sense that lifts the free electrode.

* copy a: DIS after a cathodic-first pulse (HS1 and SD on), ret lifted
Xa sink_a stim_a ret_a vddl 0 0 0 vddl vddl ibr_a vdd_a vddl 0 switch_array
Rel_a stim_a dl_a 10k
Cdl_a dl_a q_a 10n
Vdl_a q_a ret_a PWL(0 0 60u 0 60.002u -0.5)

* copy b: DIS after an anodic-first pulse (HS2 and SD on), stim lifted
Xb sink_b stim_b ret_b 0 vddl 0 0 vddl vddl ibr_b vdd_b vddl 0 switch_array
Rel_b stim_b dl_b 10k
Cdl_b dl_b q_b 10n
Vdl_b q_b ret_b PWL(0 0 60u 0 60.002u 0.5)

.control
set num_threads=1
save ibr_a ibr_b ret_a ret_b sink_a sink_b stim_a stim_b vdd_a vdd_b vddl xa.ga1 xa.ga1b xa.ga2 xa.ga2b xa.gb1 xa.gb1b xa.gb2 xa.gb2b xa.o1 xa.o2 xa.ob1 xa.ob2 xa.obd xa.od xa.p1 xa.p2 xa.ps xa.q1 xa.q2 xa.qs xa.s1 xa.s1b xa.s2 xa.s2b xa.vgh xa.vgl xa.xfa1.aa xa.xfa1.ab xa.xfa1.ba xa.xfa1.bb xa.xfa2.aa xa.xfa2.ab xa.xfa2.ba xa.xfa2.bb xa.xfb1.aa xa.xfb1.ab xa.xfb1.ba xa.xfb1.bb xa.xfb2.aa xa.xfb2.ab xa.xfb2.ba xa.xfb2.bb xa.xfs1.aa xa.xfs1.ab xa.xfs1.ba xa.xfs1.bb xa.xfs2.aa xa.xfs2.ab xa.xfs2.ba xa.xfs2.bb xa.xhb.gdu xa.xhb.gl1 xa.xhb.gl2 xa.xhb.m1 xa.xhb.m2 xa.xhb.msd xa.xhb.n1 xa.xhb.n2 xa.xhb.nd xa.xrails.nb xa.xsdu.n1 xa.xsdu.n2 xa.xsdu.na xa.xsdu.x xa.xsdu.xb xa.xsh1.n1 xa.xsh1.n2 xa.xsh1.na xa.xsh1.x xa.xsh1.xb xa.xsh2.n1 xa.xsh2.n2 xa.xsh2.na xa.xsh2.x xa.xsh2.xb xa.xsl1.n1 xa.xsl1.n2 xa.xsl1.na xa.xsl1.x xa.xsl1.xb xa.xsl2.n1 xa.xsl2.n2 xa.xsl2.na xa.xsl2.x xa.xsl2.xb xa.xssd.n1 xa.xssd.n2 xa.xssd.na xa.xssd.x xa.xssd.xb xb.ga1 xb.ga1b xb.ga2 xb.ga2b xb.gb1 xb.gb1b xb.gb2 xb.gb2b xb.o1 xb.o2 xb.ob1 xb.ob2 xb.obd xb.od xb.p1 xb.p2 xb.ps xb.q1 xb.q2 xb.qs xb.s1 xb.s1b xb.s2 xb.s2b xb.vgh xb.vgl xb.xfa1.aa xb.xfa1.ab xb.xfa1.ba xb.xfa1.bb xb.xfa2.aa xb.xfa2.ab xb.xfa2.ba xb.xfa2.bb xb.xfb1.aa xb.xfb1.ab xb.xfb1.ba xb.xfb1.bb xb.xfb2.aa xb.xfb2.ab xb.xfb2.ba xb.xfb2.bb xb.xfs1.aa xb.xfs1.ab xb.xfs1.ba xb.xfs1.bb xb.xfs2.aa xb.xfs2.ab xb.xfs2.ba xb.xfs2.bb xb.xhb.gdu xb.xhb.gl1 xb.xhb.gl2 xb.xhb.m1 xb.xhb.m2 xb.xhb.msd xb.xhb.n1 xb.xhb.n2 xb.xhb.nd xb.xrails.nb xb.xsdu.n1 xb.xsdu.n2 xb.xsdu.na xb.xsdu.x xb.xsdu.xb xb.xsh1.n1 xb.xsh1.n2 xb.xsh1.na xb.xsh1.x xb.xsh1.xb xb.xsh2.n1 xb.xsh2.n2 xb.xsh2.na xb.xsh2.x xb.xsh2.xb xb.xsl1.n1 xb.xsl1.n2 xb.xsl1.na xb.xsl1.x xb.xsl1.xb xb.xsl2.n1 xb.xsl2.n2 xb.xsl2.na xb.xsl2.x xb.xsl2.xb xb.xssd.n1 xb.xssd.n2 xb.xssd.na xb.xssd.x xb.xssd.xb
save dl_a dl_b
tran 50n 360u 0 200n

* time for each double layer to fall to 1/e of its start
let vca = v(ret_a)-v(dl_a)
let vcb = v(dl_b)-v(ret_b)
define mx(a,b) (a+b+abs(a-b))/2
let v0a = 0
let v0b = 0
meas tran v0a find vca at=60.01u
meas tran v0b find vcb at=60.01u
let ta = v0a*exp(-1)
let tb = v0b*exp(-1)
let t1a = -1
let t1b = -1
meas tran t1a when vca=$&ta td=60.01u
meas tran t1b when vcb=$&tb td=60.01u
if t1a > 0 and t1b > 0
  let tau = (mx(t1a, t1b) - 60.002e-6)*1e6
  echo "tau_us = $&tau"
end

* every HV terminal pair, both copies, from the end of the settling time
let win = time ge 55e-6
let hv = 0
let hv = mx(hv, vecmax(abs(v(vddl))*win))
let hv = mx(hv, vecmax(abs(v(xa.o1))*win))
let hv = mx(hv, vecmax(abs(v(xa.o2))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob1))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob2))*win))
let hv = mx(hv, vecmax(abs(v(xa.obd))*win))
let hv = mx(hv, vecmax(abs(v(xa.od))*win))
let hv = mx(hv, vecmax(abs(v(xa.p1))*win))
let hv = mx(hv, vecmax(abs(v(xa.p2))*win))
let hv = mx(hv, vecmax(abs(v(xa.ps))*win))
let hv = mx(hv, vecmax(abs(v(xa.q1))*win))
let hv = mx(hv, vecmax(abs(v(xa.q2))*win))
let hv = mx(hv, vecmax(abs(v(xa.qs))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xa.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(ibr_a)-v(vdd_a))*win))
let hv = mx(hv, vecmax(abs(v(ibr_a)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(ibr_a)-v(xa.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(sink_a))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.gb2))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.gb2b))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.s2))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.s2b))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(ret_a)-v(xa.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(sink_a)-v(stim_a))*win))
let hv = mx(hv, vecmax(abs(v(sink_a)-v(vdd_a))*win))
let hv = mx(hv, vecmax(abs(v(sink_a)-v(xa.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(sink_a)-v(xa.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(sink_a)-v(xa.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.gb1))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.gb1b))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.s1))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.s1b))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(stim_a)-v(xa.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.ga1))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.ga1b))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.ga2))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.ga2b))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(vdd_a)-v(xa.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsdu.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsdu.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh1.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh1.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh2.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh2.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl1.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl1.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl2.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl2.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xssd.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xssd.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1)-v(xa.ga1b))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1)-v(xa.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1)-v(xa.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga1b)-v(xa.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2)-v(xa.ga2b))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2)-v(xa.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2)-v(xa.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.ga2b)-v(xa.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1)-v(xa.gb1b))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1)-v(xa.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1)-v(xa.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb1b)-v(xa.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2)-v(xa.gb2b))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2)-v(xa.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2)-v(xa.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.gb2b)-v(xa.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.o1)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.o1)-v(xa.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xa.o1)-v(xa.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.o1)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.o2)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.o2)-v(xa.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xa.o2)-v(xa.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.o2)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob1)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob1)-v(xa.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob2)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.ob2)-v(xa.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.obd)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.obd)-v(xa.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.od)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.od)-v(xa.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xa.od)-v(xa.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.od)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.p1)-v(xa.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.p1)-v(xa.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.p1)-v(xa.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.p1)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.p2)-v(xa.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.p2)-v(xa.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.p2)-v(xa.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.p2)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.ps)-v(xa.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.ps)-v(xa.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.ps)-v(xa.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.ps)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.q1)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.q1)-v(xa.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.q1)-v(xa.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.q1)-v(xa.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.q2)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.q2)-v(xa.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.q2)-v(xa.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.q2)-v(xa.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.qs)-v(xa.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xa.qs)-v(xa.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.qs)-v(xa.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.qs)-v(xa.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1)-v(xa.s1b))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1)-v(xa.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1)-v(xa.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.s1b)-v(xa.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2)-v(xa.s2b))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2)-v(xa.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2)-v(xa.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2b)-v(xa.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xa.s2b)-v(xa.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgh)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xa.vgl)-v(xa.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa1.aa)-v(xa.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa1.ab)-v(xa.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa2.aa)-v(xa.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfa2.ab)-v(xa.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb1.aa)-v(xa.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb1.ab)-v(xa.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb2.aa)-v(xa.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfb2.ab)-v(xa.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs1.aa)-v(xa.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs1.ab)-v(xa.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs2.aa)-v(xa.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xa.xfs2.ab)-v(xa.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gdu)-v(xa.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gl1)-v(xa.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xa.xhb.gl2)-v(xa.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.n1)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.n2)-v(xa.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.na)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsdu.x)-v(xa.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.n1)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.n2)-v(xa.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.na)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh1.x)-v(xa.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.n1)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.n2)-v(xa.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.na)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsh2.x)-v(xa.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.n1)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.n2)-v(xa.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.na)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl1.x)-v(xa.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.n1)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.n2)-v(xa.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.na)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xsl2.x)-v(xa.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.n1)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.n2)-v(xa.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.na)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xa.xssd.x)-v(xa.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl))*win))
let hv = mx(hv, vecmax(abs(v(xb.o1))*win))
let hv = mx(hv, vecmax(abs(v(xb.o2))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob1))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob2))*win))
let hv = mx(hv, vecmax(abs(v(xb.obd))*win))
let hv = mx(hv, vecmax(abs(v(xb.od))*win))
let hv = mx(hv, vecmax(abs(v(xb.p1))*win))
let hv = mx(hv, vecmax(abs(v(xb.p2))*win))
let hv = mx(hv, vecmax(abs(v(xb.ps))*win))
let hv = mx(hv, vecmax(abs(v(xb.q1))*win))
let hv = mx(hv, vecmax(abs(v(xb.q2))*win))
let hv = mx(hv, vecmax(abs(v(xb.qs))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xb.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(ibr_b)-v(vdd_b))*win))
let hv = mx(hv, vecmax(abs(v(ibr_b)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(ibr_b)-v(xb.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(sink_b))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.gb2))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.gb2b))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.s2))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.s2b))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(ret_b)-v(xb.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(sink_b)-v(stim_b))*win))
let hv = mx(hv, vecmax(abs(v(sink_b)-v(vdd_b))*win))
let hv = mx(hv, vecmax(abs(v(sink_b)-v(xb.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(sink_b)-v(xb.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(sink_b)-v(xb.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.gb1))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.gb1b))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.s1))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.s1b))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(stim_b)-v(xb.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.ga1))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.ga1b))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.ga2))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.ga2b))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(vdd_b)-v(xb.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsdu.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsdu.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh1.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh1.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh2.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh2.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl1.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl1.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl2.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl2.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xssd.n1))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xssd.n2))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(vddl)-v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1)-v(xb.ga1b))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1)-v(xb.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1)-v(xb.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga1b)-v(xb.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2)-v(xb.ga2b))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2)-v(xb.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2)-v(xb.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.ga2b)-v(xb.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1)-v(xb.gb1b))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1)-v(xb.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1)-v(xb.xhb.m1))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb1b)-v(xb.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2)-v(xb.gb2b))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2)-v(xb.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2)-v(xb.xhb.m2))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.gb2b)-v(xb.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.o1)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.o1)-v(xb.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xb.o1)-v(xb.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.o1)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.o2)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.o2)-v(xb.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xb.o2)-v(xb.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.o2)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob1)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob1)-v(xb.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob2)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.ob2)-v(xb.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.obd)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.obd)-v(xb.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.od)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.od)-v(xb.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xb.od)-v(xb.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.od)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.p1)-v(xb.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.p1)-v(xb.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.p1)-v(xb.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.p1)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.p2)-v(xb.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.p2)-v(xb.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.p2)-v(xb.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.p2)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.ps)-v(xb.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.ps)-v(xb.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.ps)-v(xb.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.ps)-v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.q1)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.q1)-v(xb.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.q1)-v(xb.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.q1)-v(xb.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.q2)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.q2)-v(xb.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.q2)-v(xb.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.q2)-v(xb.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.qs)-v(xb.vgh))*win))
let hv = mx(hv, vecmax(abs(v(xb.qs)-v(xb.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.qs)-v(xb.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.qs)-v(xb.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1)-v(xb.s1b))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1)-v(xb.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1)-v(xb.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.s1b)-v(xb.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2)-v(xb.s2b))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2)-v(xb.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2)-v(xb.xhb.msd))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2b)-v(xb.vgl))*win))
let hv = mx(hv, vecmax(abs(v(xb.s2b)-v(xb.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs1.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs1.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs2.aa))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs2.ab))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsdu.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl1.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl2.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xssd.na))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgh)-v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.gdu))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.gl1))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.gl2))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xb.vgl)-v(xb.xrails.nb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa1.aa)-v(xb.xfa1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa1.ab)-v(xb.xfa1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa2.aa)-v(xb.xfa2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfa2.ab)-v(xb.xfa2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb1.aa)-v(xb.xfb1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb1.ab)-v(xb.xfb1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb2.aa)-v(xb.xfb2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfb2.ab)-v(xb.xfb2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs1.aa)-v(xb.xfs1.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs1.ab)-v(xb.xfs1.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs2.aa)-v(xb.xfs2.ba))*win))
let hv = mx(hv, vecmax(abs(v(xb.xfs2.ab)-v(xb.xfs2.bb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gdu)-v(xb.xhb.nd))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gl1)-v(xb.xhb.n1))*win))
let hv = mx(hv, vecmax(abs(v(xb.xhb.gl2)-v(xb.xhb.n2))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.n1)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.n2)-v(xb.xsdu.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.na)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsdu.x)-v(xb.xsdu.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.n1)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.n2)-v(xb.xsh1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.na)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh1.x)-v(xb.xsh1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.n1)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.n2)-v(xb.xsh2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.na)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsh2.x)-v(xb.xsh2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.n1)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.n2)-v(xb.xsl1.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.na)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl1.x)-v(xb.xsl1.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.n1)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.n2)-v(xb.xsl2.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.na)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xsl2.x)-v(xb.xsl2.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.n1)-v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.n2)-v(xb.xssd.x))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.na)-v(xb.xssd.xb))*win))
let hv = mx(hv, vecmax(abs(v(xb.xssd.x)-v(xb.xssd.xb))*win))
echo "hv_vmax = $&hv"
.endc
.end
