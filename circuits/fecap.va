// Landau-Khalatnikov ferroelectric capacitor with the polarization as an internal node.

`include "disciplines.vams"
`include "constants.vams"

module fecap(T, B);
    inout T, B;
    electrical T, B;
    electrical p;                                   // polarization in units of the fatigued Pr, positive for V(T,B) > vc

    parameter real pr = 0.1 from (0:inf);           // remanent polarization, C/m^2 (10 uC/cm^2)
    parameter real vc = 0.8 from (0:inf);           // coercive voltage, V
    parameter real area = 0.25e-12 from (0:inf);    // m^2
    parameter real clin = 5.5e-15 from [0:inf);     // linear capacitance in parallel, F
    parameter real rho = 5e3 from (0:inf);          // switching damping, ohm
    (* type = "instance" *) parameter real fatigue = 0.0 from [0:1);    // fraction of Pr lost
    (* type = "instance" *) parameter real p0 = -1.0 from [-1:1];       // polarization at the operating point, in units of Pr

    real qr, alpha, beta, q, vlk;

    analog begin
        // STATIC CURVE
        // alpha and beta put the zero crossings of the static curve at +-qr and its turning
        // points at +-vc. Fatigue shrinks qr and keeps vc.
        qr = pr * area * (1.0 - fatigue);
        alpha = -1.5 * sqrt(3.0) * vc / qr;
        beta = -alpha / (qr * qr);
        q = qr * V(p);
        vlk = alpha * q + beta * q * q * q;

        // SWITCHING
        // rho * qr = 0.125 V ns, so 90% of a full switch takes 0.2 ns with 1.5 V across the cell
        // (a read of a 1) and 0.1 ns with 3 V. The cell then never limits the 8 ns plate step,
        // and a 1 kHz loop is quasi-static.
        I(p) <+ ddt(q);

        // The DC solution has three roots and Newton lands on the unstable q = 0, so p is held at
        // p0 in DC and at time zero. ngspice does not flag its transient operating point as static,
        // hence the $abstime test.
        if (analysis("static") || $abstime <= 0.0)
            I(p) <+ (V(p) - p0) / rho;
        else
            I(p) <+ (vlk - V(T, B)) / rho;

        // TERMINAL CURRENT
        I(T, B) <+ ddt(q + clin * V(T, B));
    end
endmodule
