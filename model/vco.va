`include "disciplines.vams"
`include "constants.vams"

module vco(vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq);
inout vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq;
electrical vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq;

// TUNING CURVE AT THE FITTED CODE
parameter real f0 = 6.0e9 from (0:inf);        // Hz at vcenter
parameter real vcenter = 0.6;
parameter real k1 = 190e6;                     // Hz/V
parameter real k2 = 0.0;                       // Hz/V^2
parameter real k3 = 0.0;                       // Hz/V^3
parameter real vlow = 0.3;
parameter real vhigh = 0.9 from (vlow:inf);

// BANK AND TEMPERATURE
parameter real code_fit = 16 from [0:31];
parameter real fstep = 31e6;                   // Hz per code, frequency falls with code
parameter real tcf = 0.0;                      // relative centre shift per volt of temp
parameter real tck = 0.0;                      // relative gain change per volt of temp

// DIVIDER CHAIN
parameter integer ratio = 24 from [1:inf);
parameter real delay = 0.0 from [0:inf);
parameter real phase0 = 0.0;                   // fb cycles at time zero
parameter real sharpness = 30 from (0:inf);
parameter real bit_width = 0.02 from (0:inf);  // V

real supply, code, x, slope_low, slope_high, poly, fosc, fdiv, theta;

analog begin
    supply = V(vdd, vss);

    // Band code
    // The bits pass through a narrow tanh instead of a comparison so that a code step
    // stays continuous for the Newton solver.
    code = 0.5 * (1 + tanh((V(b0, vss) - supply / 2) / bit_width))
         + 1.0 * (1 + tanh((V(b1, vss) - supply / 2) / bit_width))
         + 2.0 * (1 + tanh((V(b2, vss) - supply / 2) / bit_width))
         + 4.0 * (1 + tanh((V(b3, vss) - supply / 2) / bit_width))
         + 8.0 * (1 + tanh((V(b4, vss) - supply / 2) / bit_width));

    // Tuning polynomial
    // Outside vlow..vhigh the cubic is continued along its end tangent, because the fit
    // says nothing there and a cubic can turn over.
    x = V(vtune, vss) - vcenter;
    slope_low = k1 + 2 * k2 * (vlow - vcenter) + 3 * k3 * pow(vlow - vcenter, 2);
    slope_high = k1 + 2 * k2 * (vhigh - vcenter) + 3 * k3 * pow(vhigh - vcenter, 2);
    if (V(vtune, vss) < vlow) begin
        x = vlow - vcenter;
        poly = k1 * x + k2 * x * x + k3 * x * x * x + slope_low * (V(vtune, vss) - vlow);
    end else if (V(vtune, vss) > vhigh) begin
        x = vhigh - vcenter;
        poly = k1 * x + k2 * x * x + k3 * x * x * x + slope_high * (V(vtune, vss) - vhigh);
    end else begin
        poly = k1 * x + k2 * x * x + k3 * x * x * x;
    end

    fosc = (f0 - fstep * (code - code_fit)) * (1 + tcf * V(temp, vss))
         + poly * (1 + tck * V(temp, vss));
    fdiv = fosc / ratio;

    // Divided phase
    // idt loses its initial condition after the operating point under OpenVAF, so the
    // integral starts from zero and phase0 is added outside it.
    theta = phase0 + idt(fdiv, 0) - delay * fdiv;

    V(phase, vss) <+ theta;
    V(freq, vss) <+ 1e-9 * fosc;
    V(fb, vss) <+ 0.5 * supply * (1 + tanh(sharpness * sin(`M_TWO_PI * theta)));
end

endmodule
