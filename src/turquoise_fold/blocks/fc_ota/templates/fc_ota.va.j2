// fc_ota, written by {{ command }} from {{ source }}
// A behavioural macromodel of the folded-cascode OTA. Its parameters come from signoff sim runs of the
// extracted block at tt and 27 C, into a load of {{ cl_pf }} pF from a reference of {{ iref_ua }} uA.
// It carries no device noise.
//
// The inputs' capacitances come from the block's admittance at INN at 1 MHz in the gain-of-2 amplifier bench,
// once with INP driven and once with a current into INN while INP is held. The run with INP held gives the
// capacitance at INN, cin + cdiff, and the driven run the share that INP drives into INN through cdiff.
// The capacitance at INP to VSS is taken to be the same as at INN, which the bench does not measure.

`include "constants.vams"
`include "disciplines.vams"

module fc_ota_va(VDD, VSS, INP, INN, OUT, IREF);
    inout VDD, VSS, INP, INN, OUT, IREF;
    electrical VDD, VSS, INP, INN, OUT, IREF;
    electrical second;

    // Input offset, referred to INP
    parameter real vos = 0.0;
    // Capacitance of each input to VSS, and between the inputs, which is mostly the input pair's gate-source
    // capacitances in series through the tail
    parameter real cin = {{ cin }} from [0:inf);
    parameter real cdiff = {{ cdiff }} from [0:inf);
    // Transconductance and output resistance, which give the DC gain
    parameter real gm = {{ gm }} from (0:inf);
    parameter real rout = {{ rout }} from (0:inf);
    // Output capacitance of the block, beside the load and the inputs' capacitance at INN
    parameter real cout = {{ cout }} from [0:inf);
    // Time constant of the non-dominant pole, which sets the phase margin
    parameter real tau2 = {{ tau2 }} from [0:inf);
    // Output current at slew, sourced on a rising edge and sunk on a falling one
    parameter real irise = {{ irise }} from (0:inf);
    parameter real ifall = {{ ifall }} from (0:inf);
    // Output levels where the open-loop gain has fallen to half, and the width of the knee
    parameter real vhigh = {{ vhigh }};
    parameter real vlow = {{ vlow }};
    parameter real knee = {{ knee }} from (0:inf);
    // Distance from each rail over which the output's drive towards it fades, as tanh(distance / vsat), so
    // that the output stops short of the rail whatever the drive
    parameter real vsat_high = {{ vsat_high }} from (0:inf);
    parameter real vsat_low = {{ vsat_low }} from (0:inf);
    // Supply current from VDD for each ampere into IREF, and the IREF pin's resistance to VSS
    parameter real kdd = {{ kdd }} from [0:inf);
    parameter real riref = {{ riref }} from (0:inf);

    real vd, drive, iout, vo, over, under;

    analog function real softplus;
        input x;
        real x;
        softplus = (x > 30.0) ? x : ln(1.0 + exp(x));
    endfunction

    analog begin
        // Input stage and the non-dominant pole on a node of unit conductance
        vd = V(INP, INN) + vos;
        I(INP, VSS) <+ ddt(cin * V(INP, VSS));
        I(INN, VSS) <+ ddt(cin * V(INN, VSS));
        I(INP, INN) <+ ddt(cdiff * V(INP, INN));
        I(second, VSS) <+ V(second, VSS) - vd;
        I(second, VSS) <+ ddt(tau2 * V(second, VSS));

        // Transconductor, limited to the slew currents of each edge and faded near the rail that it drives to
        drive = gm * V(second, VSS);
        if (drive >= 0.0)
            iout = irise * tanh(drive / irise) * tanh(V(VDD, OUT) / vsat_high);
        else
            iout = ifall * tanh(drive / ifall) * tanh(V(OUT, VSS) / vsat_low);

        // Output node: the gain, the dominant pole, and the swing limits, where the conductance that sets
        // in doubles the output's own and so halves the gain
        vo = V(OUT, VSS);
        over = softplus((vo - vhigh) / knee);
        under = softplus((vlow - vo) / knee);
        I(OUT, VSS) <+ -iout;
        I(OUT, VSS) <+ (vo - 0.5 * V(VDD, VSS)) / rout;
        I(OUT, VSS) <+ ddt(cout * vo);
        I(OUT, VSS) <+ 2.0 * knee / rout * (over - under);

        // Reference pin and supply current. The PMOS sources of the folded branches fix the current from VDD
        // whatever the load, so a current sourced into OUT is taken from the return to VSS, as in the block.
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
        I(VDD, VSS) <+ kdd * V(IREF, VSS) / riref;
    end
endmodule
