// Continuous-time model of one auralidar-pickup channel, with no events.
`include "constants.vams"
`include "disciplines.vams"

module pickup(anode, det, signal);
    inout anode;
    output det, signal;
    electrical anode, det, signal;
    electrical tia, slope, cmp, gate, busy, phase;

    // TIA
    parameter real rin = 100 from (0:inf);            // input resistance at 1 MHz (ohm)
    parameter real cin = 0.4e-12 from [0:inf);        // anode load besides the SPAD (F)
    parameter real vidle = 0.55;                      // armed anode level (V)
    parameter real zt = 2e3 from (0:inf);             // transimpedance to the comparator input (ohm)
    parameter real f0 = 1e9 from (0:inf);             // natural frequency of the two poles (Hz)
    parameter real q = 0.6 from (0:inf);              // their quality factor

    // COMPARATOR
    parameter real vth = 0.1;                         // threshold at the comparator input (V)
    parameter real vs = 5e-3 from (0:inf);            // input scale of the tanh (V)
    parameter real tau = 0.4e-9 from (0:inf);         // its integration time constant (s)

    // SEQUENCE
    parameter real tlogic = 0.08e-9 from (0:inf);     // comparator to DET (s)
    parameter real tlatch = 5e-12 from (0:inf);       // busy latch (s)
    parameter real tquench = 8e-9 from (0:inf);       // DET to the start of reset (s)
    parameter real tbusy = 12e-9 from (0:inf);        // DET to re-arm (s)
    parameter real gquench = 5e-3 from (0:inf);       // quench drive to VDDH (S)
    parameter real greset = 5e-3 from (0:inf);        // reset drive to VRST (S)
    parameter real vddh = 3.3;
    parameter real vrst = 0.5;
    parameter real vdd = 1.2 from (0:inf);

    real w0, c3, sense, armed, ready, set, done, idle, drive, qphase, rphase, lag;

    analog begin
        w0 = 2 * `M_PI * f0;
        lag = tlogic / ln(2);

        // busy latch, set by the comparator through the logic lag and cleared when the phase
        // reaches 1; the comparator can set it again only once the phase is back near 0
        ready = 1 - 0.5 * (1 + tanh(40 * (V(phase) - 0.05)));
        set = 0.5 * (1 + tanh(40 * (V(gate) * ready + V(busy) - 0.5)));
        done = 0.5 * (1 + tanh(40 * (V(phase) - 1)));
        armed = 1 - V(busy);
        idle = 0.5 * (1 + tanh(40 * (0.05 - V(busy))));

        // sense current and the two-pole transimpedance
        sense = armed * (V(anode) - vidle) / rin;
        I(anode) <+ sense + cin * ddt(V(anode));
        I(tia) <+ ddt(V(tia)) / w0 - V(slope);
        I(slope) <+ ddt(V(slope)) / w0 - (zt * sense - V(tia) - V(slope) / q);

        // comparator: an integrator of tanh(u / vs), held within -1 and 1 by the c^9 term
        c3 = V(cmp) * V(cmp) * V(cmp);
        I(cmp) <+ tau * ddt(V(cmp)) - (tanh((V(tia) - vth) / vs) - c3 * c3 * c3);

        // sequence: quench until tquench, then reset until tbusy
        // The phase keeps rising once it has passed 1 and falls back only when the latch is clear.
        I(gate) <+ lag * ddt(V(gate)) - (0.5 * (1 + V(cmp)) - V(gate));
        I(busy) <+ tlatch * ddt(V(busy)) - (set * (1 - done) - V(busy));
        I(phase) <+ ddt(V(phase)) - ((V(busy) + done - V(busy) * done) / tbusy - idle * V(phase) / lag);
        drive = 0.5 * (1 + tanh(40 * (V(busy) - 0.5)));
        rphase = 0.5 * (1 + tanh(40 * (V(phase) - tquench / tbusy)));
        qphase = drive * (1 - rphase);
        I(anode) <+ qphase * gquench * (V(anode) - vddh) + drive * rphase * greset * (V(anode) - vrst);

        V(det) <+ vdd * V(busy);
        V(signal) <+ V(tia);
    end
endmodule
