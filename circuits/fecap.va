// Landau-Khalatnikov ferroelectric capacitor with the polarization as an internal node.

`include "disciplines.vams"
`include "constants.vams"

module fecap(T, B);
    inout T, B;
    electrical T, B;
    electrical p;                                   // polarization in units of the fatigued Pr

    parameter real pr = 0.1 from (0:inf);           // remanent polarization, C/m^2 (10 uC/cm^2)
    parameter real vc = 0.8 from (0:inf);           // coercive voltage, V
    parameter real area = 0.25e-12 from (0:inf);    // m^2
    parameter real clin = 5.5e-15 from [0:inf);     // linear capacitance in parallel, F
    parameter real rho = 5e3 from (0:inf);          // Landau-Khalatnikov damping, ohm
    (* type = "instance" *) parameter real fatigue = 0.0 from [0:1);        // fraction of Pr lost
    (* type = "instance" *) parameter real p0 = -1.0 from [-1:1];           // polarization at the operating point, in units of Pr

    real qr, alpha, beta, q, vlk;

    analog begin
        // STATIC CURVE
        // a and b are set so that the static loop crosses V = 0 at +-qr and turns at +-vc.
        // Fatigue shrinks qr and keeps vc.
        qr = pr * area * (1.0 - fatigue);
        alpha = -1.5 * sqrt(3.0) * vc / qr;
        beta = -alpha / (qr * qr);
        q = qr * V(p);
        vlk = alpha * q + beta * q * q * q;

        // POLARIZATION
        // Every operating point would otherwise settle on the unstable root q = 0, so the node is
        // held at p0 in DC and in the operating point before a transient (time zero).
        I(p) <+ ddt(q);
        if (analysis("static") || $abstime <= 0.0)
            I(p) <+ (V(p) - p0) / rho;
        else
            I(p) <+ (vlk - V(T, B)) / rho;

        // TERMINAL CURRENT
        I(T, B) <+ ddt(q + clin * V(T, B));
    end
endmodule
