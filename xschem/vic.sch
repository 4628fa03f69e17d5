v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Q5 Q6: four Nx=1 each, RE 7 Ohm beside VT/Ie of 9 Ohm, so less VIC loss per unit of Im(Y)} -60 -100 0 0 0.25 0.25 {}
T {C1 0.55 pF: k C1 about 0.3 pF at the tank, for 1.14 at code 7, slow corner} 100 230 0 0 0.25 0.25 {}
T {Splitters four Nx=1 each: I1 RE/VT about 0.8, so the AC split of the C1 current stays near the DC split} 0 -330 0 0 0.25 0.25 {}
T {I1 = I2 = 2.8 mA: C1 current is 2.3 mA peak at 3 GHz and 0.26 V emitter swing} -60 620 0 0 0.25 0.25 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -700 -480 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -700 -460 0 0 {name=p3 lab=SHP}
C {iopin.sym} -700 -440 0 0 {name=p4 lab=SHN}
C {iopin.sym} -700 -420 0 0 {name=p5 lab=VCP}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=VCN}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=NBIAS}
C {iopin.sym} -700 -360 0 0 {name=p8 lab=ENS}
C {iopin.sym} -700 -340 0 0 {name=p9 lab=GND}
C {sg13g2_pr/npn13G2.sym} -700 -250 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -680 -280 0 1 {name=l200 lab=TANKN}
C {lab_pin.sym} -720 -250 0 0 {name=l201 lab=VCP}
C {lab_pin.sym} -680 -220 0 1 {name=l202 lab=XP}
C {lab_pin.sym} -680 -250 0 1 {name=l203 lab=GND}
C {sg13g2_pr/npn13G2.sym} -600 -250 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -580 -280 0 1 {name=l204 lab=TANKN}
C {lab_pin.sym} -620 -250 0 0 {name=l205 lab=VCP}
C {lab_pin.sym} -580 -220 0 1 {name=l206 lab=XP}
C {lab_pin.sym} -580 -250 0 1 {name=l207 lab=GND}
C {sg13g2_pr/npn13G2.sym} -500 -250 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -480 -280 0 1 {name=l208 lab=TANKN}
C {lab_pin.sym} -520 -250 0 0 {name=l209 lab=VCP}
C {lab_pin.sym} -480 -220 0 1 {name=l210 lab=XP}
C {lab_pin.sym} -480 -250 0 1 {name=l211 lab=GND}
C {sg13g2_pr/npn13G2.sym} -400 -250 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -280 0 1 {name=l212 lab=TANKN}
C {lab_pin.sym} -420 -250 0 0 {name=l213 lab=VCP}
C {lab_pin.sym} -380 -220 0 1 {name=l214 lab=XP}
C {lab_pin.sym} -380 -250 0 1 {name=l215 lab=GND}
C {sg13g2_pr/npn13G2.sym} -300 -250 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -280 0 1 {name=l216 lab=TANKP}
C {lab_pin.sym} -320 -250 0 0 {name=l217 lab=VCN}
C {lab_pin.sym} -280 -220 0 1 {name=l218 lab=XP}
C {lab_pin.sym} -280 -250 0 1 {name=l219 lab=GND}
C {sg13g2_pr/npn13G2.sym} -200 -250 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -280 0 1 {name=l220 lab=TANKP}
C {lab_pin.sym} -220 -250 0 0 {name=l221 lab=VCN}
C {lab_pin.sym} -180 -220 0 1 {name=l222 lab=XP}
C {lab_pin.sym} -180 -250 0 1 {name=l223 lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 -250 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -280 0 1 {name=l224 lab=TANKP}
C {lab_pin.sym} -120 -250 0 0 {name=l225 lab=VCN}
C {lab_pin.sym} -80 -220 0 1 {name=l226 lab=XP}
C {lab_pin.sym} -80 -250 0 1 {name=l227 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 -250 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -280 0 1 {name=l228 lab=TANKP}
C {lab_pin.sym} -20 -250 0 0 {name=l229 lab=VCN}
C {lab_pin.sym} 20 -220 0 1 {name=l230 lab=XP}
C {lab_pin.sym} 20 -250 0 1 {name=l231 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 -250 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -280 0 1 {name=l232 lab=TANKP}
C {lab_pin.sym} 80 -250 0 0 {name=l233 lab=VCP}
C {lab_pin.sym} 120 -220 0 1 {name=l234 lab=XN}
C {lab_pin.sym} 120 -250 0 1 {name=l235 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 -250 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -280 0 1 {name=l236 lab=TANKP}
C {lab_pin.sym} 180 -250 0 0 {name=l237 lab=VCP}
C {lab_pin.sym} 220 -220 0 1 {name=l238 lab=XN}
C {lab_pin.sym} 220 -250 0 1 {name=l239 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 -250 0 0 {name=Q3C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -280 0 1 {name=l240 lab=TANKP}
C {lab_pin.sym} 280 -250 0 0 {name=l241 lab=VCP}
C {lab_pin.sym} 320 -220 0 1 {name=l242 lab=XN}
C {lab_pin.sym} 320 -250 0 1 {name=l243 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 -250 0 0 {name=Q3D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -280 0 1 {name=l244 lab=TANKP}
C {lab_pin.sym} 380 -250 0 0 {name=l245 lab=VCP}
C {lab_pin.sym} 420 -220 0 1 {name=l246 lab=XN}
C {lab_pin.sym} 420 -250 0 1 {name=l247 lab=GND}
C {sg13g2_pr/npn13G2.sym} 500 -250 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 -280 0 1 {name=l248 lab=TANKN}
C {lab_pin.sym} 480 -250 0 0 {name=l249 lab=VCN}
C {lab_pin.sym} 520 -220 0 1 {name=l250 lab=XN}
C {lab_pin.sym} 520 -250 0 1 {name=l251 lab=GND}
C {sg13g2_pr/npn13G2.sym} 600 -250 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -280 0 1 {name=l252 lab=TANKN}
C {lab_pin.sym} 580 -250 0 0 {name=l253 lab=VCN}
C {lab_pin.sym} 620 -220 0 1 {name=l254 lab=XN}
C {lab_pin.sym} 620 -250 0 1 {name=l255 lab=GND}
C {sg13g2_pr/npn13G2.sym} 700 -250 0 0 {name=Q4C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -280 0 1 {name=l256 lab=TANKN}
C {lab_pin.sym} 680 -250 0 0 {name=l257 lab=VCN}
C {lab_pin.sym} 720 -220 0 1 {name=l258 lab=XN}
C {lab_pin.sym} 720 -250 0 1 {name=l259 lab=GND}
C {sg13g2_pr/npn13G2.sym} 800 -250 0 0 {name=Q4D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -280 0 1 {name=l260 lab=TANKN}
C {lab_pin.sym} 780 -250 0 0 {name=l261 lab=VCN}
C {lab_pin.sym} 820 -220 0 1 {name=l262 lab=XN}
C {lab_pin.sym} 820 -250 0 1 {name=l263 lab=GND}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -30 0 1 {name=l264 lab=XP}
C {lab_pin.sym} -320 0 0 0 {name=l265 lab=SHP}
C {lab_pin.sym} -280 30 0 1 {name=l266 lab=EP}
C {lab_pin.sym} -280 0 0 1 {name=l267 lab=GND}
C {sg13g2_pr/npn13G2.sym} -200 0 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -180 -30 0 1 {name=l268 lab=XP}
C {lab_pin.sym} -220 0 0 0 {name=l269 lab=SHP}
C {lab_pin.sym} -180 30 0 1 {name=l270 lab=EP}
C {lab_pin.sym} -180 0 0 1 {name=l271 lab=GND}
C {sg13g2_pr/npn13G2.sym} -100 0 0 0 {name=Q5C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -30 0 1 {name=l272 lab=XP}
C {lab_pin.sym} -120 0 0 0 {name=l273 lab=SHP}
C {lab_pin.sym} -80 30 0 1 {name=l274 lab=EP}
C {lab_pin.sym} -80 0 0 1 {name=l275 lab=GND}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q5D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l276 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l277 lab=SHP}
C {lab_pin.sym} 20 30 0 1 {name=l278 lab=EP}
C {lab_pin.sym} 20 0 0 1 {name=l279 lab=GND}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=l280 lab=XN}
C {lab_pin.sym} 80 0 0 0 {name=l281 lab=SHN}
C {lab_pin.sym} 120 30 0 1 {name=l282 lab=EM}
C {lab_pin.sym} 120 0 0 1 {name=l283 lab=GND}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l284 lab=XN}
C {lab_pin.sym} 180 0 0 0 {name=l285 lab=SHN}
C {lab_pin.sym} 220 30 0 1 {name=l286 lab=EM}
C {lab_pin.sym} 220 0 0 1 {name=l287 lab=GND}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q6C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l288 lab=XN}
C {lab_pin.sym} 280 0 0 0 {name=l289 lab=SHN}
C {lab_pin.sym} 320 30 0 1 {name=l290 lab=EM}
C {lab_pin.sym} 320 0 0 1 {name=l291 lab=GND}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q6D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l292 lab=XN}
C {lab_pin.sym} 380 0 0 0 {name=l293 lab=SHN}
C {lab_pin.sym} 420 30 0 1 {name=l294 lab=EM}
C {lab_pin.sym} 420 0 0 1 {name=l295 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 150 200 0 0 {name=C1 model=cap_cmim w=19.1e-6 l=19.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 170 0 0 {name=l9 lab=EP}
C {lab_pin.sym} 150 230 0 0 {name=l10 lab=EM}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l31 lab=EP}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=ENS}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MN1 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l35 lab=N1}
C {lab_pin.sym} -20 550 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 20 580 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS2 l=0.45u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l39 lab=EM}
C {lab_pin.sym} 280 400 0 0 {name=l40 lab=ENS}
C {lab_pin.sym} 320 430 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 320 400 0 1 {name=l42 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 550 0 0 {name=MN2 l=1u w=280u ng=56 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l43 lab=N2}
C {lab_pin.sym} 280 550 0 0 {name=l44 lab=NBIAS}
C {lab_pin.sym} 320 580 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 320 550 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 600 30 0 0 {name=l48 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l49 lab=XN}
C {lab_pin.sym} 700 30 0 0 {name=l50 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l51 lab=EP}
C {lab_pin.sym} 800 30 0 0 {name=l52 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l53 lab=EM}
C {lab_pin.sym} 900 30 0 0 {name=l54 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l55 lab=VCP}
C {lab_pin.sym} 1000 30 0 0 {name=l56 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l57 lab=VCN}
C {lab_pin.sym} 1100 30 0 0 {name=l58 lab=GND}
