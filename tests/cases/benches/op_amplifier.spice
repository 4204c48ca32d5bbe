* ramp12_source stand-in: every net of the amplifier groups held by a source, and the devices under the
* names an extraction gives them
.subckt ramp12_source vdd vss iref rst out
riref iref vss 1meg
vcs cs vss 0.9
vg2 g2 vss 0.5
vmka_d mka_d vss ${mka_d}
vmka_g mka_g vss 0.7
vmkb_d mkb_d vss 0.6
vmkb_g mkb_g vss 0.8
vmkb_s mkb_s vss 0.1
vmsa_d msa_d vss 0.7
vmsa_g msa_g vss 0.9
vmsa_s msa_s vss 0.2
vmsb_d msb_d vss 0.6
vmsb_g msb_g vss 0.8
vmsb_s msb_s vss 0.1
vmpa_d mpa_d vss 0.5
vmpa_g mpa_g vss 0.5
vmpa_s mpa_s vss 1.1
vmpb_d mpb_d vss 0.4
vmpb_g mpb_g vss 0.5
vmpb_s mpb_s vss 1.1
vmnb_d mnb_d vss 0.6
vmnb_g mnb_g vss 0.7
vmtl1_d mtl1_d vss ${mtl1_d}
vmtl1_g mtl1_g vss 0.6
${devices}
.ends
