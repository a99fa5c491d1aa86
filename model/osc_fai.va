`include "constants.vams"
`include "disciplines.vams"

module osc_fai(ftune, atarget, outp, outn, envelope);
    input ftune, atarget;
    output outp, outn, envelope;
    electrical ftune, atarget, outp, outn, envelope;
    electrical x, y;

    parameter real fscale = 1e9;                 // Hz per volt on ftune
    parameter real tau = 20e-9 from (0:inf);     // amplitude time constant
    parameter real kick = 1e-3 from [0:inf);     // start-up current, amperes
    parameter real scale = 1e-12 from (0:inf);   // farads on each state node
    parameter real step = 0 from [0:inf);        // time step that the frequency is prewarped for
    parameter real edge_step = 0 from [0:inf);   // time step across a rising crossing, 0 for no bound
    parameter real edge_window = 0 from [0:inf); // time ahead of a rising crossing where steps are bounded

    real w, a, r2, g, ahead;

    analog begin
        w = 2 * `M_PI * fscale * V(ftune);

        // The trapezoidal rule turns a cycle of h-long steps by
        // 2 atan(w h / 2) instead of w h, so w is raised to cancel that.
        if (step > 0)
            w = 2 / step * tan(w * step / 2);
        a = max(V(atarget), 1e-3);
        r2 = (V(x) * V(x) + V(y) * V(y)) / (a * a);
        g = (1 - r2) / tau;

        // An .ic on x does not start the model, so a decaying current does.
        I(x) <+ scale * (ddt(V(x)) - w * V(y) - g * V(x)) - kick * exp(-$abstime / 100e-12);
        I(y) <+ scale * (ddt(V(y)) + w * V(x) - g * V(y));

        // An adc_bridge switches at the first time point past a crossing, so
        // each step ahead of a rising one covers at most 0.8 of the time
        // left, down to edge_step.
        if (edge_step > 0 && V(y) > 0 && V(x) < 0) begin
            ahead = atan2(-V(x), V(y)) / w;
            if (ahead < edge_window)
                $bound_step(max(edge_step, 0.8 * ahead));
        end

        V(outp) <+ V(x) / 2;
        V(outn) <+ -V(x) / 2;
        V(envelope) <+ sqrt(V(x) * V(x) + V(y) * V(y) + 1e-12);
    end
endmodule
