// fc_ota, written by turquoise-fold views ota from design/fc_ota.toml and build/gds/fc_ota.gds
// A behavioural macromodel of the folded-cascode OTA. Its parameters come from signoff sim runs of the
// extracted block at tt and 27 C, into a load of 1 pF from a reference of 10 uA.
// It carries no device noise.

`include "constants.vams"
`include "disciplines.vams"

module fc_ota_va(VDD, VSS, INP, INN, OUT, IREF);
    inout VDD, VSS, INP, INN, OUT, IREF;
    electrical VDD, VSS, INP, INN, OUT, IREF;
    electrical second;

    // Input offset, referred to INP
    parameter real vos = 0.0;
    // Capacitance of each input to VSS; without one the current-injection run of a Tian probe sees none
    parameter real cin = 10e-15 from [0:inf);
    // Transconductance and output resistance, which give the DC gain
    parameter real gm = 0.000338585 from (0:inf);
    parameter real rout = 2.93054e+07 from (0:inf);
    // Output capacitance of the block, beside the load
    parameter real cout = 9.70492e-14 from [0:inf);
    // Time constant of the non-dominant pole, which sets the phase margin
    parameter real tau2 = 1.31201e-09 from [0:inf);
    // Output current at slew, sourced on a rising edge and sunk on a falling one
    parameter real irise = 4.69177e-05 from (0:inf);
    parameter real ifall = 4.37362e-05 from (0:inf);
    // Output levels where the open-loop gain has fallen to half, and the width of the knee
    parameter real vhigh = 2.55865;
    parameter real vlow = 0.640411;
    parameter real knee = 0.01 from (0:inf);
    // Supply current from VDD for each ampere into IREF, and the IREF pin's resistance to VSS
    parameter real kdd = 10.5417 from [0:inf);
    parameter real riref = 81340 from (0:inf);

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
        I(second, VSS) <+ V(second, VSS) - vd;
        I(second, VSS) <+ ddt(tau2 * V(second, VSS));

        // Transconductor, limited to the slew currents of each edge
        drive = gm * V(second, VSS);
        if (drive >= 0.0)
            iout = irise * tanh(drive / irise);
        else
            iout = ifall * tanh(drive / ifall);

        // Output node: the gain, the dominant pole, and the swing limits, where the conductance that sets
        // in doubles the output's own and so halves the gain
        vo = V(OUT, VSS);
        over = softplus((vo - vhigh) / knee);
        under = softplus((vlow - vo) / knee);
        I(OUT, VSS) <+ -iout;
        I(OUT, VSS) <+ (vo - 0.5 * V(VDD, VSS)) / rout;
        I(OUT, VSS) <+ ddt(cout * vo);
        I(OUT, VSS) <+ 2.0 * knee / rout * (over - under);

        // Reference pin and supply current
        I(IREF, VSS) <+ V(IREF, VSS) / riref;
        I(VDD, VSS) <+ kdd * V(IREF, VSS) / riref;
    end
endmodule
