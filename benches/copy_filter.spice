* a copy of the filter beside the chip, with its own bias and ideal
* references; a bench sets its gate lines to the chip's settled values
xnf nfinp nfinn nfop nfon ny1p ny1n ny1p ny1n ny2p ny2n ny2p ny2n nfop nfon
+ ncm nrp nrn nxmp nxmn ncm ncm ngp ngn 0 nnb1 nnb2 npb1 npb2 nzb vdd 0 filter
xnb niref vdd nnb1 nnb2 npb1 npb2 nzb nbias_ok vdd 0 bias

* the copy: its own bias, ideal references, gate lines set after settling
inref aux niref dc 10u
vncm ncm 0 {0.28 * vdd}
vrp nrp ncm 0.15
vrn ncm nrn 0.15
vgp ngp 0 1.4
vgn ngn 0 1.4
vns nsp ncm dc 0 ac 1
ensn nsn ncm nsp ncm -1
rnsp nsp nfinp 100
rnsn nsn nfinn 100
cnlp nfop 0 2p
cnln nfon 0 2p
rnlp nfop ncm 50k
rnln nfon ncm 50k

