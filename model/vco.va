`include "disciplines.vams"
`include "constants.vams"

module vco(vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq, div_en);
inout vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq, div_en;
electrical vtune, temp, b0, b1, b2, b3, b4, vdd, vss, fb, phase, freq, div_en;

// FORM
// bank = 0 is the tuning curve of one fitted code with a linear step per code, and div_en
// is not read. bank = 1 is the whole bank, 1/f^2 = P(code) + Q(vtune), with fb gated by div_en.
parameter integer bank = 0 from [0:1];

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

// WHOLE BANK
parameter real p0 = 2.78e-20 from (0:inf);     // s^2, 1/f^2 at code 0 and vcenter
parameter real p1 = 2.9e-22;                   // s^2 per code
parameter real p2 = 0.0;                       // s^2 per code^2
parameter real p_msb = 0.0;                    // s^2 that bit 4 adds beyond the quadratic
parameter real p_bit3 = 0.0;                   // s^2 that bit 3 adds beyond the quadratic
parameter real q1 = -1.7e-21;                  // s^2/V
parameter real q2 = 0.0;                       // s^2/V^2
parameter real q3 = 0.0;                       // s^2/V^3
parameter real slope_low = -1.7e-21;           // s^2/V below vlow
parameter real slope_high = -1.7e-21;          // s^2/V above vhigh
parameter real tcf1 = 0.0;                     // centre frequency, per volt of temp
parameter real tcf2 = 0.0;                     // per volt^2
parameter real tck1 = 0.0;                     // tuning swing, per volt of temp
parameter real tck2 = 0.0;                     // per volt^2
parameter real gain_code = 0.0;                // relative change of Q per code away from code_ref
parameter real gain_code2 = 0.0;               // relative change of Q per code^2 away from code_ref
parameter real code_ref = 0.0;                 // the code whose whole tuning curve sets Q

// DIVIDER CHAIN
parameter integer ratio = 24 from [1:inf);
parameter real delay = 0.0 from [0:inf);
parameter real phase0 = 0.0;                   // fb cycles at time zero
parameter real sharpness = 30 from (0:inf);
parameter real bit_width = 0.02 from (0:inf);  // V
parameter real edge_guard = 5e-12 from (0:inf); // s, largest step past an fb edge, whole bank only

real supply, code, msb, bit3, x, xt, slope_low_fit, slope_high_fit, poly, fosc, fdiv, theta;
real inverse, centre, offset, tuned, enable, remaining;

analog begin
    supply = V(vdd, vss);
    xt = V(temp, vss);

    // Band code
    // The bits pass through a narrow tanh instead of a comparison so that a code step
    // stays continuous for the Newton solver.
    code = 0.5 * (1 + tanh((V(b0, vss) - supply / 2) / bit_width))
         + 1.0 * (1 + tanh((V(b1, vss) - supply / 2) / bit_width))
         + 2.0 * (1 + tanh((V(b2, vss) - supply / 2) / bit_width))
         + 4.0 * (1 + tanh((V(b3, vss) - supply / 2) / bit_width))
         + 8.0 * (1 + tanh((V(b4, vss) - supply / 2) / bit_width));
    msb = 0.5 * (1 + tanh((V(b4, vss) - supply / 2) / bit_width));
    bit3 = 0.5 * (1 + tanh((V(b3, vss) - supply / 2) / bit_width));

    if (bank == 0) begin
        // Tuning polynomial
        // Outside vlow..vhigh the cubic is continued along its end tangent, because the fit
        // says nothing there and a cubic can turn over.
        x = V(vtune, vss) - vcenter;
        slope_low_fit = k1 + 2 * k2 * (vlow - vcenter) + 3 * k3 * pow(vlow - vcenter, 2);
        slope_high_fit = k1 + 2 * k2 * (vhigh - vcenter) + 3 * k3 * pow(vhigh - vcenter, 2);
        if (V(vtune, vss) < vlow) begin
            x = vlow - vcenter;
            poly = k1 * x + k2 * x * x + k3 * x * x * x + slope_low_fit * (V(vtune, vss) - vlow);
        end else if (V(vtune, vss) > vhigh) begin
            x = vhigh - vcenter;
            poly = k1 * x + k2 * x * x + k3 * x * x * x + slope_high_fit * (V(vtune, vss) - vhigh);
        end else begin
            poly = k1 * x + k2 * x * x + k3 * x * x * x;
        end
        fosc = (f0 - fstep * (code - code_fit)) * (1 + tcf * xt) + poly * (1 + tck * xt);
        enable = 1.0;
    end else begin
        // Separable bank
        // Q is the cubic inside vlow..vhigh and carries on with the fitted slopes beyond,
        // where the varactors flatten out towards the pump's compliance.
        if (V(vtune, vss) < vlow) begin
            x = vlow - vcenter;
            poly = q1 * x + q2 * x * x + q3 * x * x * x + slope_low * (V(vtune, vss) - vlow);
        end else if (V(vtune, vss) > vhigh) begin
            x = vhigh - vcenter;
            poly = q1 * x + q2 * x * x + q3 * x * x * x + slope_high * (V(vtune, vss) - vhigh);
        end else begin
            x = V(vtune, vss) - vcenter;
            poly = q1 * x + q2 * x * x + q3 * x * x * x;
        end
        centre = p0 + p1 * code + p2 * code * code + p_msb * msb + p_bit3 * bit3;
        // A tuning voltage far beyond the fitted range could drive 1/f^2 to zero, so it is
        // floored at a quarter of the centre's.
        offset = code - code_ref;
        inverse = max(centre + (1 + gain_code * offset + gain_code2 * offset * offset) * poly, 0.25 * centre);
        tuned = 1 / sqrt(inverse) - 1 / sqrt(centre);
        fosc = (1 + tcf1 * xt + tcf2 * xt * xt) / sqrt(centre) + tuned * (1 + tck1 * xt + tck2 * xt * xt);
        enable = 0.5 * (1 + tanh((V(div_en, vss) - supply / 2) / bit_width));
    end
    fdiv = fosc / ratio;

    // Divided phase
    // idt loses its initial condition after the operating point under OpenVAF, so the
    // integral starts from zero and phase0 is added outside it. The phase stands still
    // while div_en is low, as the divider does in reset.
    theta = phase0 + idt(fdiv * enable, 0) - delay * fdiv;

    // Edge placement
    // With the whole bank the run steps at the reference rate, so the step is bounded to end
    // within edge_guard after the next fb edge. Otherwise the bridges behind fb would see an
    // edge only at the next time point, up to a whole step late.
    if (bank == 1 && enable > 0.5) begin
        remaining = (1 - (2 * theta - floor(2 * theta))) / (2 * fdiv);
        $bound_step(remaining + edge_guard);
    end

    V(phase, vss) <+ theta;
    V(freq, vss) <+ 1e-9 * fosc;
    V(fb, vss) <+ 0.5 * supply * (1 + tanh(sharpness * sin(`M_TWO_PI * theta))) * enable;

    // A deck of the single-code form leaves div_en unconnected, so the pin gets a 1 TOhm
    // leak to vss to avoid a floating internal node.
    I(div_en, vss) <+ 1e-12 * V(div_en, vss);
end

endmodule
