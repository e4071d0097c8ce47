* Mixer quad on lo0, lo90, lo180 and lo270: one nfet_01v8 switch of W 24 um, L 0.15 um on each
Vrf rfsrc 0 0.4
Rrf rfsrc rf 50
Xsw0 if0 lo0 rf 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
Xsw90 if90 lo90 rf 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
Xsw180 if180 lo180 rf 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
Xsw270 if270 lo270 rf 0 sky130_fd_pr__nfet_01v8 w=24 l=0.15
Cif0 if0 0 2p
Cif90 if90 0 2p
Cif180 if180 0 2p
Cif270 if270 0 2p
