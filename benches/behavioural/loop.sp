smitick behavioural loop, N = 18 from a 2 ns phase error

* loop parameters, overridden by the settling run from the block benches
.param n=18 fref=50e6 fnom={n*fref}
.param kvco=1e9 vlock=0.75
.param icp=15e-6 rfilter=10k c1=50p c2=1.5p
.param treset=200p tdivider=300p
.param tphase=2n tstop=3u
* the first reference edge comes at tref0; the first feedback edge tphase later
.param tref0=5n
.param phase0={n - (tref0 + tphase - tdivider)*fnom}

* reference
Vref ref 0 pulse(0 1 {tref0 - 10p} 20p 20p {0.5/fref - 20p} {1/fref})

* phase detector: two flip-flops with a delayed reset
Aref [ref fbd] [dref dfb] adc_detect
.model adc_detect adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Aup one dref zero reset up upb dff
Adn one dfb zero reset dn dnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
Areset [up dn] reset and_reset
.model and_reset d_and(rise_delay={treset} fall_delay=10p input_load=0)
Aone one pullup
.model pullup d_pullup(load=0)
Azero zero pulldown
.model pulldown d_pulldown(load=0)
Adac [up dn] [aup adn] dac_pump
.model dac_pump dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)

* pump and filter
Bpump 0 vctrl I={icp}*(v(aup)-v(adn))
Rfilter vctrl vc1 {rfilter}
C1 vc1 0 {c1}
C2 vctrl 0 {c2}

* oscillator phase, in cycles, relative to the nominal ramp
Bphase 0 dphase I={kvco}*(v(vctrl)-{vlock})
Cphase dphase 0 1

* output and feedback divider; the divider's delay is a fixed lag of the phase
Bout out 0 V=0.5+0.5*sin(2*pi*({fnom}*time+v(dphase)+{phase0}))
Bfb fbd 0 V=0.5+0.5*tanh(20*sin(2*pi*({fnom}*(time-{tdivider})+v(dphase)+{phase0})/{n}))

.ic v(vctrl)={vlock} v(vc1)={vlock} v(dphase)=0
.options method=trap reltol=1e-4
.tran 5p {tstop} 0 5p uic

.control
set filetype=binary
run
write loop.raw v(ref) v(fbd) v(out) v(vctrl) v(dphase)
.endc
.end
