* the 100 nA bench reference, drawn from the IREF pin by a sink with about 0.1 V of compliance, so
* that it follows the pin down during a supply ramp and never pulls it below VSS
.subckt reference pin vss value=100n
breference pin vss i = {value} * (1 - exp(-max(v(pin, vss), 0) / 25m))
.ends
