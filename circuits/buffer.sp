* =============================================================================
* buffer.sp : class-AB pass-gate buffer with local shunt feedback
* =============================================================================
* Non-inverting from in (n1) to out (vg). The input pair turns n1 into a
* current that is summed at gp against Rf from fbk; gp sits one Vsg below vdd,
* so out follows supply ripple. gn is coupled to gp through Cab for push-pull
* drive and held at the replica level through Rb at DC.
.subckt buffer vdd vss vbn vbp enb in out fbk

* enable inverter, near minimum size: it drives only the off switches' gates
xinvp en  enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinvn en  enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* input level replica, 1 uA: a tenth of the bias PMOS diode (10u/1u)
* same density as the first-stage mirror (6u/3u at 10 uA), so vrb is n1 at balance
xrbp  vrb vbp vdd vdd sg13_lv_pmos w=1u   l=1u
xrbn  vrb vrb vss vss sg13_lv_nmos w=0.6u l=3u

* input pair, 8 uA tail
xtail ntb vbp vdd vdd sg13_lv_pmos w=8u  l=1u
* 7.5 kOhm each side sets 3.9 V/V at DC with Rf, so n1 moves 50 mV over the load range
xrs1  ntb ns1 vss rppd w=0.5u l=14u
xrs2  ntb ns2 vss rppd w=0.5u l=14u
* W/L 40 keeps Vsg near 0.45 V at ss_cold with n1 at 0.42 V. The wells go to
* vdd, because well capacitance on ns1 and ns2 put poles near 80 MHz.
xin1  vss in  ns1 vdd sg13_lv_pmos w=20u l=0.5u
xin2  nd2 vrb ns2 vdd sg13_lv_pmos w=20u l=0.5u

* input current into gp
* short and narrow, so the nd2 pole stays above 150 MHz
xmd   nd2 nd2 vss vss sg13_lv_nmos w=1u l=0.5u
xmo   gp  nd2 vss vss sg13_lv_nmos w=1u l=0.5u

* gp offset source, half the tail
* centres out one Vsg below vdd when n1 is at balance
xtop  gp  vbp vdd vdd sg13_lv_pmos w=4u  l=1u

* shunt feedback
* 150 kOhm times the 8 uA swing covers 0.15 V to vdd - 0.12 V at every corner
xrf   fbk gp  vss rppd w=0.5u l=288u
* Rf2 and Cl (2 pF) drop the gain from 3.9 to about 0.8 above 2 MHz, so the Miller
* loop crosses over below the buffer's own bandwidth. A larger Cl moves the
* step lower but slows recovery from a load edge (n1 then swings to its rail).
xrf2  fbk nlf vss rppd w=0.5u l=72u
xclf  nlf gp  cap_cmim w=36.5u l=36.5u
* Cs cancels the gp pole in the local loop
xcf   fbk gp  cap_cmim w=3.5u l=3.5u

* output pair, 70 uA at tt
* 10 um at minimum length: 0.8 mS at 70 uA and under 30 fF on gp
xpo   out gp  vdd vdd sg13_lv_pmos w=10u l=0.13u ng=10
* 25 times the replica below, 35 times its current at 0.5 V drain
xno   out gn  vss vss sg13_lv_nmos w=12.5u l=0.13u ng=25

* push-pull coupling
* Cab is 50 times the gate of xno. Rb Cab of 1 us holds the push-pull drive
* through a load edge.
xcab  gp  gn  cap_cmim w=26u l=26u
xrb   gn  vbno vss rhigh w=0.5u l=368u
* 2 uA, a fifth of the bias PMOS diode, into a minimum-length replica of xno
xrp   vbno vbp vdd vdd sg13_lv_pmos w=2u l=1u
xrn   vbno vbno vss vss sg13_lv_nmos w=0.5u l=0.13u

* disabled: pass gate to vdd, n1 high. 1 um at minimum length is a few kOhm
* on, so even n1 with its Miller segments (about 2 pF) settles in tens of ns,
* and adds little capacitance to the nodes it holds
xoffp gp  enb vss vss sg13_lv_nmos w=1u l=0.13u
xoffn gn  enb vss vss sg13_lv_nmos w=1u l=0.13u
xclmp in  en  vdd vdd sg13_lv_pmos w=1u l=0.13u

* wiring estimate
cwg   gp  vss 10f
cwn   gn  vss 5f
cwo   out vss 20f
.ends buffer
