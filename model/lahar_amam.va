// LAHAR-DRIVE AM-AM model

`include "disciplines.vams"

module lahar_amam(in, out, supply);
    inout in, out, supply;
    electrical in, out, supply;

    // Block figures
    parameter real gain_db = 17.0 from (0:inf);
    parameter real iq = 24m from (0:inf);
    parameter real knee = 1.2 from (0:inf);
    parameter real load = 20.0 from (0:inf);

    // Ports
    parameter real port = 50.0 from (0:inf);

    // Round the clip corners only enough for a continuous derivative. At 40 the
    // 1 dB point lies within 0.03 dB of hard clipping.
    parameter real sharpness = 40.0 from [2:inf);

    real transconductance, swing, limit, current;

    analog begin
        // Matched input
        I(in) <+ V(in) / port;

        // Set the swing so that gain times the available power lands in the load line
        transconductance = sqrt(pow(10.0, gain_db / 10.0) / (load * port));
        swing = transconductance * V(in);

        // Clip at zero and at twice iq, and hold the collector off the knee
        if (swing > 0.0)
            limit = min(iq, max(V(supply) - knee, 1u) / load);
        else
            limit = iq;
        current = swing / pow(1.0 + pow(abs(swing) / limit, sharpness), 1.0 / sharpness);

        // Deliver the load line's power to the output port
        I(out) <+ -current * sqrt(load / port);
    end
endmodule
