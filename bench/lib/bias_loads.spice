* The bias's own load: the front end, with its inputs at ground on the +-50 mV range
.include ip/pundel_frontend.spice

.subckt bias_loads VDD VSS PB NB
xfront VDD VSS VSS VSS VDD PB NB VC VCN VCREF VCNREF pundel_frontend
xcpb PB VSS cparasitic c=20f
xcnb NB VSS cparasitic c=20f
.ends bias_loads
