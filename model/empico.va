`include "constants.vams"
`include "disciplines.vams"

module empico(vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout);
inout vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout;
electrical vdd, vss, ipd, trim0, trim1, trim2, trim3, trim4, trim5, fout;
electrical phase;

// ramp capacitance (F) at code 0 and each bit's weight; the lower bits weigh less with bit 5 set
parameter real c0 = 0.49e-12 from (0:inf);
parameter real cbit0 = 4.8e-15 from [0:inf);
parameter real cbit1 = 8.6e-15 from [0:inf);
parameter real cbit2 = 19e-15 from [0:inf);
parameter real cbit3 = 38e-15 from [0:inf);
parameter real cbit4 = 76e-15 from [0:inf);
parameter real cbit5 = 152e-15 from [0:inf);
parameter real cbit0_upper = 4.4e-15 from [0:inf);
parameter real cbit1_upper = 8.9e-15 from [0:inf);
parameter real cbit2_upper = 17.7e-15 from [0:inf);
parameter real cbit3_upper = 35.5e-15 from [0:inf);
parameter real cbit4_upper = 71e-15 from [0:inf);

// latch trip point (V), and charge the ramp takes beyond c vt (C)
parameter real vt = 0.83 from (0:inf);
parameter real qx = 2e-15;

// latch delay from the ramp reaching vt to the hand-off (s); vt is taken on the ramp at 0.1 uA,
// so the delay there is close to zero and may fall below it
parameter real td_0p1 = 10e-9;
parameter real td_1 = 12e-9 from (0:inf);
parameter real td_10 = 5e-9 from (0:inf);

// rz (ohm) and the ramp node's own capacitance ahead of it (F); the ramp node leads its bank
// by rz (c - cramp)
parameter real rz = 9.3e3 from [0:inf);
parameter real cramp = 0.12e-12 from [0:inf);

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

real supply, iin, current, bit0, bit1, bit2, bit3, bit4, bit5, capacitance, decades, delay, lead, frequency, level;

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

    // trim bits, 0 to 1
    bit0 = (1 + tanh((V(trim0, vss) - supply / 2) / vtrim)) / 2;
    bit1 = (1 + tanh((V(trim1, vss) - supply / 2) / vtrim)) / 2;
    bit2 = (1 + tanh((V(trim2, vss) - supply / 2) / vtrim)) / 2;
    bit3 = (1 + tanh((V(trim3, vss) - supply / 2) / vtrim)) / 2;
    bit4 = (1 + tanh((V(trim4, vss) - supply / 2) / vtrim)) / 2;
    bit5 = (1 + tanh((V(trim5, vss) - supply / 2) / vtrim)) / 2;
    capacitance = c0 + bit5 * cbit5
        + (1 - bit5) * (bit0 * cbit0 + bit1 * cbit1 + bit2 * cbit2 + bit3 * cbit3 + bit4 * cbit4)
        + bit5 * (bit0 * cbit0_upper + bit1 * cbit1_upper + bit2 * cbit2_upper + bit3 * cbit3_upper
                  + bit4 * cbit4_upper);

    // latch delay, linear in log10(I) from 0.1 to 1 uA and a power of I from 1 to 10 uA, flat
    // outside; log is base 10 in Verilog-A, and ln is the natural logarithm
    decades = min(max(log(current / 1e-6), -1), 1);
    delay = (td_1 + min(decades, 0) * (td_1 - td_0p1)) * pow(td_10 / td_1, max(decades, 0));
    lead = rz * (capacitance - cramp);

    frequency = current / (2 * (capacitance * vt + qx + current * (delay - lead)));

    // phase in cycles
    // The output carries no charge for the truncation error to see, so the step is bounded
    // here or its edges would be sampled a few times a period.
    V(phase) <+ idt(frequency, phase0);
    $bound_step(1 / (frequency * steps));

    level = supply / 2 * (1 + tanh(sharpness * sin(2 * `M_PI * V(phase))));
    I(fout, vss) <+ (V(fout, vss) - level) / rout;
end

endmodule
