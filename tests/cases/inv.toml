[cell]
name = "inv"
about = "inverter for the characteriser's tests"

[pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"

[function]
Y = "!A"
