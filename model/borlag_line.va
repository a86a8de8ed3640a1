`include "disciplines.vams"
`include "constants.vams"

// Line inductor with the skin-effect branch, Q of 12 at 6 GHz
module borlag_inductor(p, n);
    inout p, n;
    electrical p, n, dc, skin;
    branch (skin, n) skin_l;
    branch (skin, n) skin_r;
    (*type="instance"*) parameter real l = 312.5e-12 from (0:inf);
    real rsix;

    analog begin
        rsix = 2 * `M_PI * 6e9 * l / 12;
        V(p, dc) <+ 0.96 * l * ddt(I(p, dc));
        V(dc, skin) <+ rsix / 2 * I(dc, skin);
        V(skin_l) <+ l / 12 * ddt(I(skin_l));
        I(skin_r) <+ V(skin_r) / rsix;
    end
endmodule

// Capacitor to ground, a section or pin MIM
module borlag_capacitor(p, n);
    inout p, n;
    electrical p, n;
    (*type="instance"*) parameter real c = 125e-15 from [0:inf);

    analog begin
        I(p, n) <+ c * ddt(V(p, n));
    end
endmodule

// Conducting switch, its series Ron between two halves of the node capacitance
module borlag_switch(a, b, vss);
    inout a, b, vss;
    electrical a, b, vss;
    (*type="instance"*) parameter real ron = 3.5 from (0:inf);
    (*type="instance"*) parameter real cnode = 400e-15 from [0:inf);

    analog begin
        I(a, b) <+ V(a, b) / ron;
        I(a, vss) <+ cnode / 2 * ddt(V(a, vss));
        I(b, vss) <+ cnode / 2 * ddt(V(b, vss));
    end
endmodule

// Calibration end of an SPDT arm, its termination and node capacitance
module borlag_termination(a, vss);
    inout a, vss;
    electrical a, vss;
    (*type="instance"*) parameter real rterm = 50 from (0:inf);
    (*type="instance"*) parameter real cnode = 400e-15 from [0:inf);

    analog begin
        I(a, vss) <+ V(a, vss) / rterm + cnode * ddt(V(a, vss));
    end
endmodule
