* photodiode between the summing node (cathode) and VCM (anode) at zero bias
.subckt photodiode in vcm iph=0 idark=30p
iph in vcm {iph}
idark in vcm {idark}
rshunt in vcm 1g
cjunction in vcm 20p
.ends
