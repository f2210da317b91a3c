// motmux channel model

`include "disciplines.vams"
`include "constants.vams"

module motmux_channel(pad, mux, out, on, vss);
inout pad, mux, out, on, vss;
electrical pad, mux, out, on, vss, track;

// input range over which the polynomials were fitted
(*type="instance"*) parameter real vmid = 1.65;
(*type="instance"*) parameter real vspan = 1.35 from (0:inf);

// input path
(*type="instance"*) parameter real rpad = 500 from (0:inf);
(*type="instance"*) parameter real ron0 = 300 from (0:inf);
(*type="instance"*) parameter real ron1 = 0;
(*type="instance"*) parameter real ron2 = 0;
(*type="instance"*) parameter real ron3 = 0;
(*type="instance"*) parameter real ron4 = 0;
(*type="instance"*) parameter real ron5 = 0;
(*type="instance"*) parameter real ron6 = 0;
(*type="instance"*) parameter real roff = 1e12 from (0:inf);
(*type="instance"*) parameter real von = 1.65;
(*type="instance"*) parameter real vonwidth = 0.1 from (0:inf);

// mux node
(*type="instance"*) parameter real cmux0 = 1e-12 from (0:inf);
(*type="instance"*) parameter real cmux1 = 0;
(*type="instance"*) parameter real cmux2 = 0;
(*type="instance"*) parameter real cmux3 = 0;
(*type="instance"*) parameter real cmux4 = 0;

// buffer DC transfer error
(*type="instance"*) parameter real offset = 0;
(*type="instance"*) parameter real gain = 1 from (0:inf);
(*type="instance"*) parameter real err2 = 0;
(*type="instance"*) parameter real err3 = 0;
(*type="instance"*) parameter real err4 = 0;
(*type="instance"*) parameter real err5 = 0;
(*type="instance"*) parameter real err6 = 0;
(*type="instance"*) parameter real err7 = 0;
(*type="instance"*) parameter real err8 = 0;

// buffer bandwidth against input level, and slew
(*type="instance"*) parameter real bw0 = 8e6 from (0:inf);
(*type="instance"*) parameter real bw1 = 0;
(*type="instance"*) parameter real bw2 = 0;
(*type="instance"*) parameter real bw3 = 0;
(*type="instance"*) parameter real bw4 = 0;
(*type="instance"*) parameter real bw5 = 0;
(*type="instance"*) parameter real bw6 = 0;
(*type="instance"*) parameter real bw7 = 0;
(*type="instance"*) parameter real bw8 = 0;
(*type="instance"*) parameter real bw9 = 0;
(*type="instance"*) parameter real bw10 = 0;
(*type="instance"*) parameter real slewup = 12e6 from (0:inf);
(*type="instance"*) parameter real slewdown = 12e6 from (0:inf);

// scale of the slew integrator's state
parameter real ctrack = 1e-12;

real upath, ron, gpath, select;
real umux, cmux, qmux, uedge, err, bandwidth, target, lag, limit, rate;

analog begin
    // Outside the fitted range every polynomial goes on along its edge's tangent, so
    // the model stays finite where the transistors were not characterised.

    // switch and padprot, the switch set by its mean terminal voltage
    upath = (0.5 * (V(pad, vss) + V(mux, vss)) - vmid) / vspan;
    uedge = min(max(upath, -1), 1);
    ron = ron0 + uedge * (ron1 + uedge * (ron2 + uedge * (ron3 + uedge * (ron4 + uedge * (ron5 + uedge * ron6)))));
    ron = ron + (upath - uedge) * (ron1 + uedge * (2 * ron2 + uedge * (3 * ron3 + uedge * (4 * ron4 + uedge * (5 * ron5 + uedge * 6 * ron6)))));
    select = 0.5 * (1 + tanh((V(on, vss) - von) / vonwidth));
    gpath = select / (rpad + max(ron, 1)) + 1 / roff;
    I(pad, mux) <+ gpath * V(pad, mux);

    // mux node charge, the integral of its capacitance
    umux = (V(mux, vss) - vmid) / vspan;
    uedge = min(max(umux, -1), 1);
    qmux = vspan * uedge * (cmux0 + uedge * (cmux1 / 2 + uedge * (cmux2 / 3 + uedge * (cmux3 / 4 + uedge * cmux4 / 5))));
    cmux = cmux0 + uedge * (cmux1 + uedge * (cmux2 + uedge * (cmux3 + uedge * cmux4)));
    qmux = qmux + vspan * (umux - uedge) * cmux;
    I(mux, vss) <+ ddt(qmux);

    // buffer's DC transfer, error polynomial on top of offset and gain
    err = uedge * uedge * (err2 + uedge * (err3 + uedge * (err4 + uedge * (err5 + uedge * (err6 + uedge * (err7 + uedge * err8))))));
    err = err + (umux - uedge) * uedge * (2 * err2 + uedge * (3 * err3 + uedge * (4 * err4 + uedge * (5 * err5 + uedge * (6 * err6 + uedge * (7 * err7 + uedge * 8 * err8))))));
    target = vmid + offset + gain * (V(mux, vss) - vmid) + err;

    // first-order loop with a level-dependent bandwidth, limited by a tanh to the slew rate
    bandwidth = bw5 + uedge * (bw6 + uedge * (bw7 + uedge * (bw8 + uedge * (bw9 + uedge * bw10))));
    bandwidth = bw0 + uedge * (bw1 + uedge * (bw2 + uedge * (bw3 + uedge * (bw4 + uedge * bandwidth))));
    bandwidth = max(bandwidth, 1e3);
    lag = target - V(track, vss);
    limit = lag > 0 ? slewup : slewdown;
    rate = limit * tanh(`M_TWO_PI * bandwidth * lag / limit);
    I(track, vss) <+ ddt(ctrack * V(track, vss));
    I(track, vss) <+ -ctrack * rate;

    // output drives the load
    V(out, vss) <+ V(track, vss);
end

endmodule
