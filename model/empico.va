`include "constants.vams"
`include "disciplines.vams"

module empico(vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout);
inout vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout;
electrical vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout;
electrical phase;

// ramp capacitance (F), trip point (V), dead time (s) and mirror ratio
parameter real c0 = 0.55e-12 from (0:inf);
parameter real cbit0 = 5.2e-15 from [0:inf);
parameter real cbit1 = 10.4e-15 from [0:inf);
parameter real cbit2 = 20.8e-15 from [0:inf);
parameter real cbit3 = 41.6e-15 from [0:inf);
parameter real cbit4 = 83.2e-15 from [0:inf);
parameter real cbit5 = 166.4e-15 from [0:inf);
parameter real vt = 0.82 from (0:inf);
parameter real td_0p1 = 1e-9 from [0:inf);
parameter real td_1 = 1e-9 from [0:inf);
parameter real td_10 = 1e-9 from [0:inf);
parameter real ratio = 1.0 from (0:inf);

// input hold voltage above vss (V) and its resistance (ohm), output resistance (ohm)
parameter real vin = 0.86;
parameter real rin = 1e3 from (0:inf);
parameter real rout = 100 from (0:inf);

// trim input width (V) and current floor (A)
parameter real vtrim = 0.05 from (0:inf);
parameter real imin = 1e-12 from (0:inf);

// output edge sharpness, time steps a period, starting phase (cycles, 0.75 starts fout low)
parameter real sharpness = 10 from (0:inf);
parameter real steps = 200 from [10:inf);
parameter real phase0 = 0.75;

real supply, iin, current, bits, capacitance, decades, deadtime, frequency, level;

analog begin
    supply = V(vdd, vss);

    // input held near the mirror's gate voltage, its current drawn from vdd
    iin = (vin - V(ipd, vss)) / rin;
    I(vdd, ipd) <+ iin;

    // The floor keeps log10 and the frequency defined with no light or a reversed input. It
    // moves the frequency by (imin/I)^2/4, under 1e-10 at 0.1 uA.
    current = ratio * 0.5 * (iin + sqrt(iin * iin + imin * imin));

    // ramp current from vdd
    I(vdd, vss) <+ current;

    // trim capacitance
    bits = cbit0 * (1 + tanh((V(trim0, vss) - supply / 2) / vtrim))
         + cbit1 * (1 + tanh((V(trim1, vss) - supply / 2) / vtrim))
         + cbit2 * (1 + tanh((V(trim2, vss) - supply / 2) / vtrim))
         + cbit3 * (1 + tanh((V(trim3, vss) - supply / 2) / vtrim))
         + cbit4 * (1 + tanh((V(trim4, vss) - supply / 2) / vtrim))
         + cbit5 * (1 + tanh((V(trim5, vss) - supply / 2) / vtrim));
    capacitance = c0 + bits / 2;

    // dead time, linear in log10(I) between 0.1, 1 and 10 uA, flat outside
    // log is base 10 in Verilog-A, and ln is the natural logarithm.
    decades = min(max(log(current / 1e-6), -1), 1);
    deadtime = td_1 + min(decades, 0) * (td_1 - td_0p1) + max(decades, 0) * (td_10 - td_1);

    frequency = current / (2 * (capacitance * vt + current * deadtime));

    // phase in cycles
    // The output carries no charge for the truncation error to see, so the step is bounded
    // here or its edges would be sampled a few times a period.
    V(phase) <+ idt(frequency, phase0);
    $bound_step(1 / (frequency * steps));

    level = supply / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    I(fout, vss) <+ (V(fout, vss) - level) / rout;
end

endmodule
