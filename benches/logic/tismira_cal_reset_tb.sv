// Reset test of the calibration sequencer that counts output bits left unknown or floating after reset.

`timescale 1ns / 1ps

module tismira_cal_reset_tb;

    localparam real PERIOD = 1000.0;    // 1 MHz

    // DEVICE UNDER TEST
    // Inputs start unknown, and the outputs are nets so that a floating one shows as Z.
    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        en = 1'bx;
    logic        below = 1'bx;
    // range_5u is a static pin tied before power-up, so it starts known, and toggles later to test the latch.
    logic        range_5u = 1'b0;
    wire  [19:0] trim;
    wire  [3:0]  sel;
    wire  [3:0]  park;
    wire         az;
    wire         cal;
    wire         deliver;
    wire         done;
    wire         range_latched;

    tismira_cal dut (.*);

    // UNKNOWN OUTPUT BITS
    wire  [32:0] outputs = {range_latched, done, deliver, cal, az, park, sel, trim};
    logic [32:0] unknown = 33'd0;

    function automatic string bit_name(int b);
        if (b < 20)  return $sformatf("trim[%0d]", b);
        if (b < 24)  return $sformatf("sel[%0d]", b - 20);
        if (b < 28)  return $sformatf("park[%0d]", b - 24);
        if (b == 28) return "az";
        if (b == 29) return "cal";
        if (b == 30) return "deliver";
        if (b == 31) return "done";
        return "range_latched";
    endfunction

    task automatic sample(string phase);
        for (int b = 0; b < 33; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                if (!unknown[b])
                    $display("UNKNOWN %s is %b %s", bit_name(b), outputs[b], phase);
                unknown[b] = 1'b1;
            end
    endtask

    int seed = 5;

    task automatic run_cycles(int count, string phase, bit toggle_range = 1'b0);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) sample(phase);
            below = $random(seed);
            if (toggle_range)
                range_5u = !range_5u;
            #(PERIOD / 4) clk = 1'b0;
        end
    endtask

    // PHASES
    initial begin
        // rst_n low with every other input unknown
        #(PERIOD);
        rst_n = 1'b0;
        #1 sample("with rst_n low and the other inputs unknown");
        #(PERIOD) sample("with rst_n low and the other inputs unknown");

        // Clock running, en high, comparator still unknown
        en = 1'b1;
        clk = 1'b0;
        run_cycles(3, "in reset with the clock running");

        // Whole sequence with a seeded comparator
        rst_n = 1'b1;
        run_cycles(60, "during calibration", 1'b1);

        // en low with rst_n unknown
        rst_n = 1'bx;
        en = 1'b0;
        #1 sample("with en low and rst_n unknown");
        run_cycles(3, "with en low and rst_n unknown", 1'b1);

        $display("unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
