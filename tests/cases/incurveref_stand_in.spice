* Behavioural stand-in for incurveref, a test input for the command benches

* VREF = 1.210 V at code 16, 27 C and 3.3 V, 2.5 mV per code, 1 mV/V of VDDA
* and a bow of -0.2 uV/C^2 about 40 C. Two rppd resistors add a mismatch term
* so that samples differ. PD high pulls VREF to VSS and clears READY.
.subckt incurveref VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY

* pin loads
RPD PD VSS 1meg
RCLK CLK VSS 1meg
RTRIM4 TRIM4 VSS 1meg
RTRIM3 TRIM3 VSS 1meg
RTRIM2 TRIM2 VSS 1meg
RTRIM1 TRIM1 VSS 1meg
RTRIM0 TRIM0 VSS 1meg

* trim code and enable
BCODE code VSS V = 16*u(v(TRIM4)-v(VDD_CORE)/2) + 8*u(v(TRIM3)-v(VDD_CORE)/2)
+ + 4*u(v(TRIM2)-v(VDD_CORE)/2) + 2*u(v(TRIM1)-v(VDD_CORE)/2) + u(v(TRIM0)-v(VDD_CORE)/2)
BENABLE enable VSS V = 0.5*(1 + tanh(40*(v(VDD_CORE)/2 - v(PD))))

* mismatch pair
IMATCHA VDDA match_a 10u
XMATCHA match_a VSS VSS rppd w=0.5e-6 l=0.5e-6
IMATCHB VDDA match_b 10u
XMATCHB match_b VSS VSS rppd w=0.5e-6 l=0.5e-6

* reference
BREF target VSS V = v(enable) * (1.210 + 0.0025*(v(code) - 16) + 0.001*(v(VDDA) - 3.3)
+ - 0.2e-6*(temper - 40)*(temper - 40) + 0.5*(v(match_a) - v(match_b))/(v(match_a) + v(match_b)))
ROUT target VREF 10k

* load node about 1 V below VDDA while enabled, as the benches check
BLOAD LOAD1 VSS V = v(VDDA) - v(enable)

* ready after about 1 us
BREADYRAW ready_raw VSS V = v(VDD_CORE) * v(enable)
RREADY ready_raw ready_ramp 100k
CREADY ready_ramp VSS 10p
BREADY READY VSS V = v(VDD_CORE) * 0.5*(1 + tanh(50*(v(ready_ramp) - 0.8*v(VDD_CORE))))

.ends incurveref
