* vco: relaxation VCO, 3.3 V, 80 MHz to 120 MHz

* Bias: Vbe reference, currents, level references and cascode gates
.subckt bias vdda vss nb gnc gpc gcv vlev1 vlev2 gl2
* diode stack fed from the reference
XQ3 d3 d3 d2 vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 d2 d2 d1 vss npn13G2 Nx=1 le=0.9u we=0.07u
XQ1 d1 d1 vss vss npn13G2 Nx=1 le=0.9u we=0.07u
XPD d3 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
* Vbe across R_x sets I0
XQF cf d2 e0 vss npn13G2 Nx=1 le=0.9u we=0.07u
XRX1 e0 rx1 vss rppd w=0.5u l=36u
XRX2 rx1 vss vss rppd w=0.5u l=36u
XMCX p0 d3 cf vss sg13_hv_nmos w=20u l=0.5u ng=1
XP0 p0 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
* start-up: pulls p0 down until nb rises, then is off
XSP su vss vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1
XSN su nb vss vss sg13_hv_nmos w=4u l=1u ng=1
XSI p0 su vss vss sg13_hv_nmos w=1u l=4u ng=1
* nmos reference, tail gate and cascode gate
XPN nb p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XMN nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1
XPC gnc p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XMC gnc gnc vss vss sg13_hv_nmos w=4u l=1u ng=1
* pmos cascode gate
XMG gpc nb vss vss sg13_hv_nmos w=4u l=2u ng=1
XPG gpc gpc vdda vdda sg13_hv_pmos w=3u l=1u ng=1
* enable of the V-to-I cascode, two nmos diodes
XPE gcv p0 vdda vdda sg13_hv_pmos w=2u l=2u ng=1
XME2 gcv gcv ge1 vss sg13_hv_nmos w=2u l=2u ng=1
XME1 ge1 ge1 vss vss sg13_hv_nmos w=2u l=2u ng=1
* level references: a replica diode on I0 into R sets each level, and a
* follower of the same current density drives it, so body effect cancels
XPR2 gl2 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XPR2B gl2 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XMR2 gl2 gl2 vr2 vss sg13_hv_nmos w=2u l=0.5u ng=1
XRR2 vr2 vss vss rppd w=0.5u l=84u
XMF2 vdda gl2 vlev2 vss sg13_hv_nmos w=6.5u l=0.5u ng=1
XMB2 vlev2 nb vss vss sg13_hv_nmos w=4u l=2u ng=1
XPR1 gl1 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XPR1B gl1 p0 vdda vdda sg13_hv_pmos w=4u l=2u ng=1
XMR1 gl1 gl1 vr1 vss sg13_hv_nmos w=2u l=0.5u ng=1
XRR1 vr1 vss vss rppd w=0.5u l=80u
XMF1 vdda gl1 vlev1 vss sg13_hv_nmos w=6u l=0.5u ng=1
XMB1 vlev1 nb vss vss sg13_hv_nmos w=4u l=2u ng=1
* decoupling, so that switching currents do not move the thresholds
XCL2 vlev2 vss cap_cmim w=18u l=18u
XCL1 vlev1 vss cap_cmim w=18u l=18u
.ends bias

* Comparator: preamplifier and the switched stage that drives r_hys and q_sw
.subckt cmp inp inn sa sb vlev1 vlev2 nb vss
* preamplifier
XP1 pa inp pe vss npn13G2 Nx=1 le=0.9u we=0.07u
XP2 pb inn pe vss npn13G2 Nx=1 le=0.9u we=0.07u
XTP pe nb vss vss sg13_hv_nmos w=20u l=2u ng=1
XRPA vlev1 pa vss rppd w=1u l=15u
XRPB vlev1 pb vss rppd w=1u l=15u
* switched stage
XS1 sa pa se vss npn13G2 Nx=1 le=0.9u we=0.07u
XS2 sb pb se vss npn13G2 Nx=1 le=0.9u we=0.07u
XTS se nb vss vss sg13_hv_nmos w=16u l=2u ng=1
XRLA vlev2 sa vss rppd w=1u l=30u
XRLB vlev2 sb vss rppd w=1u l=30u
* load on sa matching r_hys on sb
XRDA vlev2 sa vss rppd w=1u l=42u
* cross-coupled pair: the stage latches by itself, so the balanced state
* of the oscillator, where q_sw splits the tail, cannot hold
XS3 sa sb sx vss npn13G2 Nx=1 le=0.9u we=0.07u
XS4 sb sa sx vss npn13G2 Nx=1 le=0.9u we=0.07u
XTX sx nb vss vss sg13_hv_nmos w=6u l=2u ng=1
.ends cmp

* Output buffer on vddd
.subckt buf inp inn out vddd nb vss
* differential stage with mirror load
XN1 x1 inp bt vss sg13_hv_nmos w=8u l=0.5u ng=1
XN2 x2 inn bt vss sg13_hv_nmos w=8u l=0.5u ng=1
XNT bt nb vss vss sg13_hv_nmos w=16u l=2u ng=1
XP1 x1 x1 vddd vddd sg13_hv_pmos w=4u l=0.5u ng=1
XP2 x2 x1 vddd vddd sg13_hv_pmos w=4u l=0.5u ng=1
* inverters; the first is skewed to centre the slow rise of x2
XI1N y1 x2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XI1P y1 x2 vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1
XI2N y2 y1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XI2P y2 y1 vddd vddd sg13_hv_pmos w=4u l=0.4u ng=1
XI3N out y2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XI3P out y2 vddd vddd sg13_hv_pmos w=8u l=0.4u ng=1
.ends buf

* Cascode row over the output mirror
.subckt m_outc in out gc in_mid out_mid w
XC1 in gc in_mid w sg13_hv_pmos w=4u l=1u ng=1
XC2 out gc out_mid w sg13_hv_pmos w=4u l=1u ng=1
XC3 out gc out_mid w sg13_hv_pmos w=4u l=1u ng=1
XC4 out gc out_mid w sg13_hv_pmos w=4u l=1u ng=1
XC5 out gc out_mid w sg13_hv_pmos w=4u l=1u ng=1
.ends m_outc

.subckt vco vctrl out vdda vddd vss
xbias vdda vss nb gnc gpc gcv vlev1 vlev2 gl2 bias

* V-to-I: follower into R_vi, enabled by the cascode gate from bias
xm_vi in_top vctrl gcv vi vss m_vi
xr_vi vi vss vss r_vi

* Output mirror, input held by its cascode (wide swing)
xm_out in_mid out_mid in_top vdda vdda m_out
xm_outc in_top ctim gpc in_mid out_mid vdda m_outc

* Copy of Ic into the discharge mirror
xm_cp cp in_top gpc vdda vdda m_cp
xm_dis cp tail cp gnc vss vss m_dis

* Switch pair: A discharges the capacitor, B takes the tail from the dump node
xq_sw ctim sa dump sb tail vss q_sw

* Dump node follower
XMD vdda gl2 dump vss sg13_hv_nmos w=8u l=0.5u ng=1
XMDB dump nb vss vss sg13_hv_nmos w=4u l=2u ng=1

* Timing capacitor
xc_tim ctim vss c_tim

* Schmitt trigger: the single unit from the tap to vlev2, nine units from sb
xcmp ctim tap sa sb vlev1 vlev2 nb vss cmp
xr_hys tap vlev2 sb tap vss r_hys
* compensated divider: the tap takes its final value at once
XCH2 sb tap cap_cmim w=4u l=4u
XCH1 tap vlev2 cap_cmim w=11.5u l=11.5u

* Output
xbuf sb sa out vddd nb vss buf
.ends vco
