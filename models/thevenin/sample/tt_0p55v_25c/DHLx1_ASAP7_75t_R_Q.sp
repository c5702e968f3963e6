* The CI sample's model file, as 'margin-atlas run --sample --part sample' makes it and 'margin-atlas run --publish' writes it, from ngspice runs on the kit netlist; do not edit.
* Piecewise Thevenin driver of DHLx1_ASAP7_75t_R pin Q at tt_0p55v_25c (0.55 V, 25 C),
* after Section 2.3.3 of "Signal Integrity and Radiated Emission of High-Speed Digital Systems".
* Ports (related pin, pin, VDD, VSS); parameter tin: the related pin's 10-90% transition in seconds.
* Behavioural sources, a 1 fF capacitor that integrates the timer and the pin's own capacitance;
* no transistor and no model card.
* Segments (E_O in V, R_O in ohm, range in V):
*   L1: E_O 0.00317132, R_O 2539.05, from -0.11 to 0.07792
*   L2: E_O -0.122887, R_O 6821.19, from 0.07792 to 0.2215
*   L3: E_O -2.47827, R_O 53479.6, from 0.2215 to 0.66
*   H1: E_O 1.70823, R_O 36889.7, from -0.11 to 0.3064
*   H2: E_O 0.649503, R_O 9029.03, from 0.3064 to 0.4767
*   H3: E_O 0.54652, R_O 3646.8, from 0.4767 to 0.66
* The pin's own capacitance: 0.9783 fF.

.subckt DHLx1_ASAP7_75t_R_Q_CLK_rise CLK Q VDD VSS tin=5e-12
* Q rises after CLK rises; segments L2 to H3
* edge DHLx1_ASAP7_75t_R_Q_CLK_rise: pin=Q related=CLK output=rise ramp=R
* fitted and replayed in the side state CLK=0 D=1 Q=0
.param ts={(tin<5e-12 ? 4.85801e-11 : (tin<4e-11 ? 4.85801e-11+(tin-5e-12)*0.383774 : (tin<1.6e-10 ? 6.20122e-11+(tin-4e-11)*0.320231 : (tin<3.2e-10 ? 1.0044e-10+(tin-1.6e-10)*0.23248 : 1.37637e-10))))}
.param te={(tin<5e-12 ? 1.10889e-11 : (tin<4e-11 ? 1.10889e-11+(tin-5e-12)*0.0063816 : (tin<1.6e-10 ? 1.13123e-11+(tin-4e-11)*0.011704 : (tin<3.2e-10 ? 1.27168e-11+(tin-1.6e-10)*1.1898e-06 : 1.2717e-11))))}
* timer: one volt a nanosecond since the related pin crossed half the supply
btimer VSS tmr i=((v(CLK,VSS)>0.5*v(VDD,VSS)) || (v(tmr,VSS)>1e-06)) ? 1e-06 : 0
bleak tmr VSS i=1e-12*v(tmr,VSS)
ctimer tmr VSS 1e-15
* current into the pin: the start level's curve, the moving segment, the end level's curve
bout Q VSS i=((v(tmr,VSS)<1e-06) || ((v(tmr,VSS)*1e-9)<ts)) ? ((v(Q,VSS))<0.0779164 ? (v(Q,VSS)-(0.00317132))/2539.05 : ((v(Q,VSS))<0.221456 ? (v(Q,VSS)-(-0.122887))/6821.19 : (v(Q,VSS)-(-2.47827))/53479.6)) : (((v(tmr,VSS)*1e-9)>ts+te) ? ((v(Q,VSS))<0.306392 ? (v(Q,VSS)-(1.70823))/36889.7 : ((v(Q,VSS))<0.476742 ? (v(Q,VSS)-(0.649503))/9029.03 : (v(Q,VSS)-(0.54652))/3646.8)) : (v(Q,VSS)-(-0.122887+(0.669406)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))/(6821.19+(-3174.39)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))
* the pin's own capacitance, from the sweep
cpin Q VSS 9.78283e-16
.ends DHLx1_ASAP7_75t_R_Q_CLK_rise

.subckt DHLx1_ASAP7_75t_R_Q_CLK_fall CLK Q VDD VSS tin=5e-12
* Q falls after CLK rises; segments H1 to L3
* edge DHLx1_ASAP7_75t_R_Q_CLK_fall: pin=Q related=CLK output=fall ramp=R
* fitted and replayed in the side state CLK=0 D=0 Q=1
.param ts={(tin<5e-12 ? 1.63824e-11 : (tin<4e-11 ? 1.63824e-11+(tin-5e-12)*0.388744 : (tin<1.6e-10 ? 2.99884e-11+(tin-4e-11)*0.431552 : (tin<3.2e-10 ? 8.17747e-11+(tin-1.6e-10)*0.22288 : 1.17436e-10))))}
.param te={(tin<5e-12 ? 4.93418e-11 : (tin<4e-11 ? 4.93418e-11+(tin-5e-12)*-1.56401e-05 : (tin<1.6e-10 ? 4.93413e-11+(tin-4e-11)*-0.171603 : (tin<3.2e-10 ? 2.8749e-11+(tin-1.6e-10)*0.0272559 : 3.31099e-11))))}
* timer: one volt a nanosecond since the related pin crossed half the supply
btimer VSS tmr i=((v(CLK,VSS)>0.5*v(VDD,VSS)) || (v(tmr,VSS)>1e-06)) ? 1e-06 : 0
bleak tmr VSS i=1e-12*v(tmr,VSS)
ctimer tmr VSS 1e-15
* current into the pin: the start level's curve, the moving segment, the end level's curve
bout Q VSS i=((v(tmr,VSS)<1e-06) || ((v(tmr,VSS)*1e-9)<ts)) ? ((v(Q,VSS))<0.306392 ? (v(Q,VSS)-(1.70823))/36889.7 : ((v(Q,VSS))<0.476742 ? (v(Q,VSS)-(0.649503))/9029.03 : (v(Q,VSS)-(0.54652))/3646.8)) : (((v(tmr,VSS)*1e-9)>ts+te) ? ((v(Q,VSS))<0.0779164 ? (v(Q,VSS)-(0.00317132))/2539.05 : ((v(Q,VSS))<0.221456 ? (v(Q,VSS)-(-0.122887))/6821.19 : (v(Q,VSS)-(-2.47827))/53479.6)) : (v(Q,VSS)-(1.70823+(-4.1865)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))/(36889.7+(16590)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))
* the pin's own capacitance, from the sweep
cpin Q VSS 9.78283e-16
.ends DHLx1_ASAP7_75t_R_Q_CLK_fall

.subckt DHLx1_ASAP7_75t_R_Q_D_fall D Q VDD VSS tin=5e-12
* Q falls after D falls; segments H2 to L3
* edge DHLx1_ASAP7_75t_R_Q_D_fall: pin=Q related=D output=fall ramp=F
* fitted and replayed in the side state CLK=1 D=1
.param ts={(tin<5e-12 ? 2.68893e-11 : (tin<4e-11 ? 2.68893e-11+(tin-5e-12)*0.53693 : (tin<1.6e-10 ? 4.56819e-11+(tin-4e-11)*0.228863 : (tin<3.2e-10 ? 7.31454e-11+(tin-1.6e-10)*0.164388 : 9.94476e-11))))}
.param te={(tin<5e-12 ? 3.10703e-11 : (tin<4e-11 ? 3.10703e-11+(tin-5e-12)*-0.808393 : (tin<1.6e-10 ? 2.77651e-12+(tin-4e-11)*0.164497 : (tin<3.2e-10 ? 2.25162e-11+(tin-1.6e-10)*0.180062 : 5.13262e-11))))}
* timer: one volt a nanosecond since the related pin crossed half the supply
btimer VSS tmr i=((v(D,VSS)<0.5*v(VDD,VSS)) || (v(tmr,VSS)>1e-06)) ? 1e-06 : 0
bleak tmr VSS i=1e-12*v(tmr,VSS)
ctimer tmr VSS 1e-15
* current into the pin: the start level's curve, the moving segment, the end level's curve
bout Q VSS i=((v(tmr,VSS)<1e-06) || ((v(tmr,VSS)*1e-9)<ts)) ? ((v(Q,VSS))<0.306392 ? (v(Q,VSS)-(1.70823))/36889.7 : ((v(Q,VSS))<0.476742 ? (v(Q,VSS)-(0.649503))/9029.03 : (v(Q,VSS)-(0.54652))/3646.8)) : (((v(tmr,VSS)*1e-9)>ts+te) ? ((v(Q,VSS))<0.0779164 ? (v(Q,VSS)-(0.00317132))/2539.05 : ((v(Q,VSS))<0.221456 ? (v(Q,VSS)-(-0.122887))/6821.19 : (v(Q,VSS)-(-2.47827))/53479.6)) : (v(Q,VSS)-(0.649503+(-3.12777)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))/(9029.03+(44450.6)*min(1,max(0,((v(tmr,VSS)*1e-9)-ts)/te))))
* the pin's own capacitance, from the sweep
cpin Q VSS 9.78283e-16
.ends DHLx1_ASAP7_75t_R_Q_D_fall
