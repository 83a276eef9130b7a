// SPDX-License-Identifier: Apache-2.0
// Behavioural model of the pontia receiver, fitted to the transistors' block responses.
`include "disciplines.vams"
`include "constants.vams"

module pontia_rx(vdd, vss, in, outp, outn, gain1, gain0);
inout vdd, vss, in, outp, outn, gain1, gain0;
electrical vdd, vss, in, outp, outn, gain1, gain0;

// INTERNAL NODES
electrical core;                          // input after the series noise voltage
electrical zu0, zw0, zu1, zw1, zu2, zw2, zu3, zw3;          // input impedance states
electrical ta0, tu0, tw0, ta1, tu1, tw1, ta2, tu2, tw2, ta3, tu3, tw3;  // transimpedance states
electrical ga, gb, bo;                    // gain stage and buffer poles
electrical servo;                         // servo integrator

// INPUT STAGE, PER SETTING
// Zin(s) = rin (1 + s tzin) / (1 + ain1 s + ain2 s^2)
parameter real rin0 = 64 from (0:inf);
parameter real rin1 = 130 from (0:inf);
parameter real rin2 = 131 from (0:inf);
parameter real rin3 = 87 from (0:inf);
parameter real tzin0 = 0;
parameter real tzin1 = 0;
parameter real tzin2 = 0;
parameter real tzin3 = 0;
parameter real ain10 = 1e-12 from (0:inf);
parameter real ain11 = 1e-12 from (0:inf);
parameter real ain12 = 1e-12 from (0:inf);
parameter real ain13 = 1e-12 from (0:inf);
parameter real ain20 = 1e-24 from (0:inf);
parameter real ain21 = 1e-24 from (0:inf);
parameter real ain22 = 1e-24 from (0:inf);
parameter real ain23 = 1e-24 from (0:inf);
// Zt(s) = zt (1 + bt1 s + bt2 s^2) / ((1 + s tpt) (1 + at1 s + at2 s^2)), from the current out of IN
parameter real zt0 = 211 from (0:inf);
parameter real zt1 = 434 from (0:inf);
parameter real zt2 = 996 from (0:inf);
parameter real zt3 = 2150 from (0:inf);
parameter real bt10 = 0;
parameter real bt11 = 0;
parameter real bt12 = 0;
parameter real bt13 = 0;
parameter real bt20 = 0;
parameter real bt21 = 0;
parameter real bt22 = 0;
parameter real bt23 = 0;
parameter real tpt0 = 1e-12 from [0:inf);
parameter real tpt1 = 1e-12 from [0:inf);
parameter real tpt2 = 1e-12 from [0:inf);
parameter real tpt3 = 1e-12 from [0:inf);
parameter real at10 = 1e-12 from (0:inf);
parameter real at11 = 1e-12 from (0:inf);
parameter real at12 = 1e-12 from (0:inf);
parameter real at13 = 1e-12 from (0:inf);
parameter real at20 = 1e-24 from (0:inf);
parameter real at21 = 1e-24 from (0:inf);
parameter real at22 = 1e-24 from (0:inf);
parameter real at23 = 1e-24 from (0:inf);
parameter real vin0 = 0.3;                // IN in the dark

// GAIN STAGE AND BUFFERS
// Hg(s) = ag / (1 + ag1 s + ag2 s^2), inverting; Hb(s) = ab / (1 + s tb)
parameter real ag = 2 from (0:inf);
parameter real ag1 = 1e-12 from (0:inf);
parameter real ag2 = 1e-24 from (0:inf);
parameter real ab = 0.83 from (0:inf);
parameter real tb = 4e-11 from [0:inf);
parameter real vlim = 0.4 from (0:inf);  // differential swing limit at the gain stage
parameter real vcm = 0.45;                // output common mode

// DC SERVO AND NOISE
// Integrator gains, A/(V s), from the output difference into IN
parameter real ks0 = 1e3 from [0:inf);
parameter real ks1 = 1e3 from [0:inf);
parameter real ks2 = 1e3 from [0:inf);
parameter real ks3 = 1e3 from [0:inf);
parameter real inw = 0 from [0:inf);       // white current noise, A^2/Hz
parameter real ifl = 0 from [0:inf);       // flicker current noise at 1 Hz, A^2/Hz
parameter real enw = 0 from [0:inf);       // series voltage noise, V^2/Hz

// LOGIC THRESHOLD OF THE GAIN PINS
parameter real vsmooth = 0.02 from (0:inf);

// Currents are carried on the state nodes as volts across 1 kOhm, which keeps them well above vntol.
localparam real rs = 1e3;

real b1, b0, w0, w1, w2, w3, half, istage, zin, zt, x;

analog begin
    // GAIN PINS
    half = V(vdd, vss)/2;
    b1 = 0.5*(1 + tanh((V(gain1, vss) - half)/vsmooth));
    b0 = 0.5*(1 + tanh((V(gain0, vss) - half)/vsmooth));
    w0 = (1 - b1)*(1 - b0);
    w1 = (1 - b1)*b0;
    w2 = b1*b0;
    w3 = b1*(1 - b0);

    // INPUT: servo and noise at IN, series noise, then the stage's impedance
    I(in, vss) <+ -V(servo)/rs;
    I(in, vss) <+ white_noise(inw, "input_white");
    I(in, vss) <+ flicker_noise(ifl, 1, "input_flicker");
    V(in, core) <+ white_noise(enw, "input_series");
    istage = -I(core, vss);               // current drawn out of IN by the photodiode

    // Each setting's states follow rs*istage through its own denominator.
    I(zu0) <+ sqrt(ain20)*ddt(V(zu0)) - V(zw0);
    I(zw0) <+ sqrt(ain20)*ddt(V(zw0)) + ain10/sqrt(ain20)*V(zw0) + V(zu0) - rs*istage;
    I(zu1) <+ sqrt(ain21)*ddt(V(zu1)) - V(zw1);
    I(zw1) <+ sqrt(ain21)*ddt(V(zw1)) + ain11/sqrt(ain21)*V(zw1) + V(zu1) - rs*istage;
    I(zu2) <+ sqrt(ain22)*ddt(V(zu2)) - V(zw2);
    I(zw2) <+ sqrt(ain22)*ddt(V(zw2)) + ain12/sqrt(ain22)*V(zw2) + V(zu2) - rs*istage;
    I(zu3) <+ sqrt(ain23)*ddt(V(zu3)) - V(zw3);
    I(zw3) <+ sqrt(ain23)*ddt(V(zw3)) + ain13/sqrt(ain23)*V(zw3) + V(zu3) - rs*istage;
    zin = w0*rin0*(V(zu0) + tzin0/sqrt(ain20)*V(zw0))
        + w1*rin1*(V(zu1) + tzin1/sqrt(ain21)*V(zw1))
        + w2*rin2*(V(zu2) + tzin2/sqrt(ain22)*V(zw2))
        + w3*rin3*(V(zu3) + tzin3/sqrt(ain23)*V(zw3));
    V(core, vss) <+ vin0 - zin/rs;

    // TRANSIMPEDANCE
    I(ta0) <+ tpt0*ddt(V(ta0)) + V(ta0) - rs*istage;
    I(tu0) <+ sqrt(at20)*ddt(V(tu0)) - V(tw0);
    I(tw0) <+ sqrt(at20)*ddt(V(tw0)) + at10/sqrt(at20)*V(tw0) + V(tu0) - V(ta0);
    I(ta1) <+ tpt1*ddt(V(ta1)) + V(ta1) - rs*istage;
    I(tu1) <+ sqrt(at21)*ddt(V(tu1)) - V(tw1);
    I(tw1) <+ sqrt(at21)*ddt(V(tw1)) + at11/sqrt(at21)*V(tw1) + V(tu1) - V(ta1);
    I(ta2) <+ tpt2*ddt(V(ta2)) + V(ta2) - rs*istage;
    I(tu2) <+ sqrt(at22)*ddt(V(tu2)) - V(tw2);
    I(tw2) <+ sqrt(at22)*ddt(V(tw2)) + at12/sqrt(at22)*V(tw2) + V(tu2) - V(ta2);
    I(ta3) <+ tpt3*ddt(V(ta3)) + V(ta3) - rs*istage;
    I(tu3) <+ sqrt(at23)*ddt(V(tu3)) - V(tw3);
    I(tw3) <+ sqrt(at23)*ddt(V(tw3)) + at13/sqrt(at23)*V(tw3) + V(tu3) - V(ta3);
    zt = w0*zt0*(V(tu0) + bt10/sqrt(at20)*V(tw0) + bt20/sqrt(at20)*ddt(V(tw0)))
       + w1*zt1*(V(tu1) + bt11/sqrt(at21)*V(tw1) + bt21/sqrt(at21)*ddt(V(tw1)))
       + w2*zt2*(V(tu2) + bt12/sqrt(at22)*V(tw2) + bt22/sqrt(at22)*ddt(V(tw2)))
       + w3*zt3*(V(tu3) + bt13/sqrt(at23)*V(tw3) + bt23/sqrt(at23)*ddt(V(tw3)));

    // GAIN STAGE: gain, swing limit, then its two poles
    x = vlim*tanh(ag*zt/rs/vlim);
    I(ga) <+ sqrt(ag2)*ddt(V(ga)) - V(gb);
    I(gb) <+ sqrt(ag2)*ddt(V(gb)) + ag1/sqrt(ag2)*V(gb) + V(ga) - x;

    // BUFFERS
    I(bo) <+ tb*ddt(V(bo)) + V(bo) - ab*V(ga);
    V(outp, vss) <+ vcm + V(bo)/2;
    V(outn, vss) <+ vcm - V(bo)/2;

    // DC SERVO
    I(servo) <+ ddt(V(servo)) - rs*(w0*ks0 + w1*ks1 + w2*ks2 + w3*ks3)*V(outp, outn);
end
endmodule
