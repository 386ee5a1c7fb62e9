* incurveref that cannot be elaborated: its core cell does not exist
.subckt incurveref VDDA VDD_CORE VSS VREF PD CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY
XCORE VDDA VSS VREF missing_core
.ends incurveref
