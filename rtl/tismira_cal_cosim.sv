// Wrapper that gives the sequencer one input vector and two output vectors for ngspice's d_cosim.

`timescale 1ns / 1ps

// d_cosim stalls the analog solver when an Icarus output vector is wider than 32 bits, so the
// range leaves on a port of its own. XSPICE lists the ports in this order, each vector from its
// most significant bit.
module tismira_cal_cosim (
    input  logic [4:0]  pins_in,        // {range_5u, below, en, rst_n, clk}
    output logic        range_pin,      // range_latched
    output logic [31:0] pins_out        // {done, deliver, cal, az, park, sel, trim}
);

    tismira_cal sequencer (
        .clk           (pins_in[0]),
        .rst_n         (pins_in[1]),
        .en            (pins_in[2]),
        .below         (pins_in[3]),
        .range_5u      (pins_in[4]),
        .trim          (pins_out[19:0]),
        .sel           (pins_out[23:20]),
        .park          (pins_out[27:24]),
        .az            (pins_out[28]),
        .cal           (pins_out[29]),
        .deliver       (pins_out[30]),
        .done          (pins_out[31]),
        .range_latched (range_pin)
    );

endmodule
