magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 40 60 106 144
rect 136 60 200 144
<< ndiffc >>
rect 56 85 90 119
rect 150 85 184 119
<< scnmos >>
rect 106 60 136 144
<< poly >>
rect 106 24 136 60
rect 106 144 136 180
<< locali >>
rect 56 119 90 260
rect 150 40 184 85
rect 150 119 184 160
rect 56 260 200 294
<< viali >>
rect 150 260 184 294
<< metal1 >>
rect 0 254 288 300
<< labels >>
flabel locali s 56 180 90 214 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
rlabel metal1 s 20 254 60 300 0 Y
port 2 nsew signal output
rlabel locali 160 130 160 130 0 net1
<< properties >>
string FIXED_BBOX 0 0 288 340
string MASKHINTS_NSDM 0 0 288 200
<< end >>
