* 100 kHz source, 2 x 100 ohm around the vcm pin, driven a little above
* 0.8 Vpp so that the output's fundamental reaches 0.8 Vpp at every corner
ecm cms 0 vcm 0 1
vsigp sp cms sin(0 0.206 100k)
vsign sn cms sin(0 -0.206 100k)
rsp sp vinp 100
rsn sn vinn 100
