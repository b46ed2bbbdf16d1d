* Busrill poly resistor thermal noise against 4kTR
* =============================================================================
* resistor.sp : one rppd unit and one rsil resistor, each alone
* =============================================================================
* run.py writes the kit's models in after the title. Each resistor is fed
* by an AC current source with no DC current, so flicker noise is absent and
* onoise / inoise is the resistance that 4kTR takes.

* one divider unit
irppd  0     nppd  dc 0 ac 1
xrppd  nppd  0     0     rppd w=2u l=7.4u

* the nulling resistor of comp
irsil  0     nsil  dc 0 ac 1
xrsil  nsil  0     0     rsil w=0.5u l=58u

.control
set num_threads=1
set filetype=binary
destroy all
noise v(nppd) irppd dec 10 1k 1meg 1
setplot noise1
write rppd.raw

destroy all
noise v(nsil) irsil dec 10 1k 1meg 1
setplot noise1
write rsil.raw
.endc
.end
