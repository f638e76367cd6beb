// Smira behavioural oscillator

`include "constants.vams"
`include "disciplines.vams"

// The phase is a terminal so that a deck can hold it with .ic while the
// operating point of the transistors around the model is solved.
module smira_vco(vctrl, outp, outn, fb, phase);
    inout vctrl, outp, outn, fb, phase;
    electrical vctrl, outp, outn, fb, phase;

    parameter real f0 = 2.2e9 from (0:inf);
    parameter real kvco = 390e6;
    parameter real v0 = 0.6;
    parameter integer ndiv = 22 from [1:inf);
    parameter real amplitude = 0.4 from (0:inf);
    parameter real level = 1.2 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real sharpness = 50.0 from (0:inf);

    // The phase node is scaled by cphase so that its matrix entries sit near those of the
    // other nodes. Its voltage is the ring phase in radians.
    parameter real cphase = 1e-12 from (0:inf);

    real frequency, ring, divided;

    analog begin
        // ring phase
        frequency = f0 + kvco * (V(vctrl) - v0);
        I(phase) <+ cphase * (ddt(V(phase)) - `M_TWO_PI * frequency);

        // ring output
        ring = tanh(sharpness * sin(V(phase)));
        V(outp) <+ 0.5 * amplitude * ring;
        V(outn) <+ -0.5 * amplitude * ring;

        // divide by ndiv from the same phase
        divided = tanh(sharpness * sin(V(phase) / ndiv + phase0));
        V(fb) <+ 0.5 * level * (1.0 + divided);
    end
endmodule
