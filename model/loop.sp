Smira behavioural loop

.param ndiv=22 fref=100e6 f0=2.2e9 kvco=800e6 vmid=0.6
.param icp=49e-6 r1=5.06e3 c1=116.6e-12 c2=4.87e-12
.param perr=0.5e-9 tstart=2.5e-9
.param vlogic=1.2 tedge=50e-12 tset=50e-12 treset=100e-12 tlatch=5e-12

* preset vctrl and the divider phase
.param vpre={vmid + (ndiv*fref - f0)/kvco}
.param twopi=6.283185307179586
.param phase0={-twopi*fref*(tstart + perr)}

.func step(x) {0.5*(1 + tanh(40*(x - 0.5)))}
.func hi(x) {step(x/vlogic)}

* reference
Vref ref 0 pulse(0 {vlogic} {tstart - tedge/2} {tedge} {tedge} {0.5/fref - tedge} {1/fref})

* oscillator and divider
* The ring outputs are left unloaded and unsaved, because the time step is set for the divided
* output and aliases them.
.model vco smira_vco f0={f0} kvco={kvco} v0={vmid} ndiv={ndiv} level={vlogic} phase0={phase0}
Nvco vctrl outp outn fb phase vco

* rising-edge detectors
Rrefd ref refd 1k
Crefd refd 0 {tset/1k}
Bsetup setup 0 V={hi(v(ref))*(1 - hi(v(refd)))}
Rfbd fb fbd 1k
Cfbd fbd 0 {tset/1k}
Bsetdn setdn 0 V={hi(v(fb))*(1 - hi(v(fbd)))}

* up and dn latches, reset dominant
Bup 0 up I={1m*(step(v(setup))*(1 - step(v(reset)))*(vlogic - v(up)) - step(v(reset))*v(up))}
Cup up 0 {tlatch*1m}
Bdn 0 dn I={1m*(step(v(setdn))*(1 - step(v(reset)))*(vlogic - v(dn)) - step(v(reset))*v(dn))}
Cdn dn 0 {tlatch*1m}

* delayed reset
Bboth both 0 V={hi(v(up))*hi(v(dn))}
Rreset both reset 1k
Creset reset 0 {treset/1k}

* charge pump
Bcp 0 vctrl I={icp*(hi(v(up)) - hi(v(dn)))}

* loop filter
R1 vctrl vc1 {r1}
C1 vc1 0 {c1}
C2 vctrl 0 {c2}

* The phase integrator has no DC solution, so the operating point is skipped with uic and
* every other node starts at zero or at its .ic value.
.ic v(vctrl)={vpre} v(vc1)={vpre}
* The edge detector and latch capacitors hold less charge than the default chgtol, which would
* leave their edges out of the time-step control.
.options method=trap reltol=1e-4 chgtol=1e-18
.tran 10p 5u 0 50p uic

.control
pre_osdi ../vco.osdi
set num_threads=1
set filetype=binary
run
write loop.raw v(ref) v(fb) v(vctrl) v(vc1) v(up) v(dn)
quit
.endc

.end
