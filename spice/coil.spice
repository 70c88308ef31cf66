* coil: the 10 nH tank inductor as a lumped model (not drawn; outside the core).
* Q = 10 at 800 MHz, 27 C: R = 2*pi*800 MHz*10 nH/10 = 5.027 ohm in series with L.
* The loss is a sky130_fd_pr__res_generic_m5 strip so that it follows the kit's metal: rsh
* 27.5 mohm/sq with the res corner's rsh and dw, tc1 3.5e-3/K, tc2 -7.5e-7/K^2. The model card
* names tref = 30 C, which ngspice does not read ("unrecognized parameter (tref) - ignored"),
* so the TC runs about TNOM = 27 C: R(T) = R27*(1 + tc1*(T-27) + tc2*(T-27)^2).
* Strip w 2 um (effective 1.91 um after the model's dw), l 349.1 um: 182.8 squares ->
* 5.026 ohm at tt, 27 C (op check); 4.89 ohm at ss_cold (res high, -40 C), 4.68 ohm at
* ff_hot (res low, 105 C).
* Ports: tankp tankn
.subckt coil tankp tankn
L1 tankp nl 10n
R1 nl tankn sky130_fd_pr__res_generic_m5 w=2 l=349.1
.ends coil
