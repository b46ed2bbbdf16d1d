* Busrill divider noise at the 0.4 V tap with its switch
* =============================================================================
* divider.sp : noise density at fb with vout held
* =============================================================================
* run.py writes the kit's models and the circuits in after the title.
* The loop holds vout at AC ground, so an ideal source holds it here. The tap
* carries its switch and the pair's fb gate, with 0.3 V on the other input.
* vvout's gain to fb is the feedback factor beta.

* supply and inputs
vsup   vdd   0     {vdd}
vvout  vout  0     dc 0.4 ac 1
vref   vrf   0     0.3
vnb    enb   0     0
iib    0     ibias 10u

* divider at code 00: s04 on
xdiv   vout 0 vdd 0 0 fb divider
cwfb   fb    0     10f

* tap load
xbias  vdd 0 ibias enb vbn vbp bias
xpair  vdd 0 vbp vrf fb n1 pair

* No .save line: with one, ngspice 45 saves no noise vector and stops the
* noise analysis ('no data saved for Noise analysis').

.control
set num_threads=1
set filetype=binary
destroy all
op
write op.raw v(fb)

destroy all
noise v(fb) vvout dec 20 10 100meg 1
setplot noise1
write noise.raw
.endc
.end
