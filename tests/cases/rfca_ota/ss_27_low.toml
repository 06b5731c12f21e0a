include = "signoff/rfca_ota.toml"
name = "rfca_ota_ss_27_low"

# A crossing of the specification's ranges that once voided the loop bench: the CMFB resistor's
# model overflowed during gmin stepping.
[[corner]]
name = "ss_27_low"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"
