* =============================================================================
* buffer.sp : class-AB pass-gate buffer with local shunt feedback
* =============================================================================
* Non-inverting from in (n1) to out (vg). xgm and the pull-up meet at gp,
* the push-pull pair drives out, and the feedback network closes the local
* loop from fbk back to gp.
.subckt buffer vdd vss vbn vbp enb in out fbk

* enable inverter, near minimum size: it drives only the off switches' gates
xinvp en  enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn en  enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input transconductor
* Gated by n1 with its source at vss, so its headroom never stacks on n1.
* The first-stage mirror's density (6u/3u at 10 uA), so n1 sits near the
* mirror's Vgs over the corners. Rf takes part of the pull-up's current, so
* xgm runs at 0.7 to 4 uA rather than the 2 uA its density would give.
xgm   gp  in  vss vss sg13_lv_nmos w=1.2u l=3u

* gp pull-up
* xtop, 2 uA, is a fifth of the bias PMOS diode. Its gate follows n1 through
* Ctg above about 0.2 MHz, so a falling n1 pushes gp up with several times its
* bias while xgm lets go. Rtg, about 1 MOhm, holds it at vbp at DC.
xtop  gp  tg  vdd vdd sg13_lv_pmos w=2u  l=1u ng=2
xrtg  tg  vbp vss rhigh w=0.5u l=368u
xctg  in  tg  cap_cmim w=23u l=23u

* xtop canceller
* xtr and its gate network copy xtop and tg's, with Ctgr on vss instead of
* n1, so with n1 still xtr carries xtop's current, ripple included, and the
* mirror takes it back out of gp. Only n1's signal through Ctg is left.
xtr   nmc tgr vdd vdd sg13_lv_pmos w=2u  l=1u ng=2
xrtgr tgr vbp vss rhigh w=0.5u l=368u
xctgr tgr vss cap_cmim w=23u l=23u
* 8 um2 each keeps the mirror's mismatch near 4 % sigma; L 4 um keeps gds
* and the drain capacitance at gp small. xtop and xtr, and xmd and xms, are
* drawn as two 1 um fingers each on shared diffusions, and ng gives them so.
xmd   nmc nmc vss vss sg13_lv_nmos w=2u l=4u ng=2
xms   gp  nmc vss vss sg13_lv_nmos w=2u l=4u ng=2

* xgm bias
* Gate on vbp through a filter whose cap goes to vdd, so its Vsg is the bias
* diode's without the bias block's noise, and without ripple
xpb   gp  vbpf vdd vdd sg13_lv_pmos w=2u  l=1u
* 1 MOhm, as Rtg, and 0.6 pF: a 0.27 MHz corner, about 0.6 us to settle at enable
xrpf  vbpf vbp vss rhigh w=0.5u l=368u
xcpf  vbpf vdd cap_cmim w=20u l=20u
* About 300 kOhm from vdd. With xpb it sets xgm's bias, and so the level at
* which n1 balances; without it n1 fell to 0.30 V at ss_hot.
xrx   vdd gp  vss rhigh w=0.5u l=110u

* shunt feedback
* 150 kOhm. Rf also carries 1 to 3 uA from gp down to out, which leaves xgm
* with less than the pull-up's current and a large-signal DC gain of 2.5 to 4
xrf   fbk gp  vss rppd w=0.5u l=288u
* Lag branch. Above about 1 MHz Rf2 and the triode xmr set the gain. xmr sits
* at the DC level of out, so its resistance falls as the load pulls out down,
* and the gain falls where the pass device's gm rises. Rf2 is kept small so
* that xmr sets most of the branch, and Rq, 131 kOhm, caps the gain only
* where xmr is nearly off (2 mA, hot).
* 5.2 kOhm, the branch's floor at full load
xrf2  fbk nm  vss rppd w=0.5u l=10u
* 0.8 um long sets the light-load gain, so p2 / f_c stays above 2 at 2 mA
xmr   nm  vdd nlf vss sg13_lv_nmos w=0.5u l=0.8u
* 131 kOhm of rhigh in the footprint the rppd Rq had
xrq   nm  nlf vss rhigh w=0.5u l=48u
* 2 pF; a larger Cl slows recovery from a load edge (n1 then runs to a rail).
* Its bottom plate is on nlf.
xclf  gp  nlf cap_cmim w=36.5u l=36.5u
* Cs cancels the gp pole in the local loop
xcf   fbk gp  cap_cmim w=3.5u l=3.5u

* output pair
* 10 um at minimum length, so its gate adds little to gp
xpo   out gp  vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
* 25 times the replica's width. Its drain sits at vg while the replica's sits
* at its own Vgs, so DIBL sets the current ratio as much as the widths do.
xno   out gn  vss vss sg13_lv_nmos w=12.5u l=0.13u ng=25

* push-pull coupling
* Cab, 0.2 pF, is ten times xno's gate. With Rb and the replica's 1/gm it puts
* the corner at 9 to 15 MHz, so gn takes about a tenth of gp's supply ripple
* at 1 MHz while the local loop, near 100 to 150 MHz, still sees push-pull
* drive.
xcab  gp  gn  cap_cmim w=11.6u l=11.6u
xrb   gn  vbno vss rhigh w=0.5u l=9u
* 2 uA, a fifth of the bias PMOS diode, into a minimum-length replica of xno
xrp   vbno vbp vdd vdd sg13_lv_pmos w=2u l=1u
xrn   vbno vbno vss vss sg13_lv_nmos w=0.5u l=0.13u
* 1 pF, a 3 to 6 MHz corner with xrn's 1/gm, keeps the noise of xrn and xrp
* off gn below Cab's corner
xcvb  vbno vss cap_cmim w=26u l=26u

* disabled: pass gate to vdd, n1 high. 1 um at minimum length is a few kOhm
* on, so even n1 with its Miller segments (about 2 pF) settles in tens of ns,
* and adds little capacitance to the nodes it holds
xoffp gp  enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffn gn  enb vss vss sg13_lv_nmos w=1u l=0.13u
xclmp in  en  vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends buffer
