* photodiode bench model: n+ junction to substrate with a photocurrent during the exposure
.model junction junction
.subckt photodiode PD VSS iph=0 ton=1 toff=2
* 4.5u x 4.5u: about 15 fF at 0.75 V reverse bias
njunction VSS PD junction area=20.25p perimeter=18u
iphoto PD VSS pwl(0 0 {ton} 0 {ton+2n} {iph} {toff} {iph} {toff+2n} 0)
.ends photodiode
