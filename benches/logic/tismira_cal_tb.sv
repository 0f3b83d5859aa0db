// Self-checking testbench of the calibration sequencer around a behavioural model of the branches and the comparator.

`timescale 1ns / 1ps

module tismira_cal_tb;

    localparam real PERIOD       = 1000.0;  // 1 MHz
    localparam real ANSWER_DELAY = 200.0;   // comparator answer after the last switch
    localparam real SETTLED      = 0.001;   // past every update of one time step

    localparam int DONE_CYCLE  = 53;
    localparam int DONE_LIMIT  = 60;
    localparam int CYCLE_LIMIT = 80;

    localparam logic [19:0] START_CODES = {4{5'b10000}};

    // DEVICE UNDER TEST
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        below;
    logic [19:0] trim;
    logic [3:0]  sel;
    logic [3:0]  park;
    logic        az;
    logic        cal;
    logic        deliver;
    logic        done;

    tismira_cal dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // BRANCH MODEL
    typedef enum {ANALOG, STUCK_HIGH, STUCK_LOW, LEAKAGE} comparator_t;

    real         main_current [4];       // uA, untrimmed branch
    real         leg_current [4][5];     // uA, trim leg k of branch i
    real         sink_current;           // uA, twice the reference
    comparator_t comparator = ANALOG;
    int          leakage_seed;

    function automatic real branch_current(int branch, logic [4:0] code);
        real sum = main_current[branch];
        for (int k = 0; k < 5; k++)
            if (code[k])
                sum += leg_current[branch][k];
        return sum;
    endfunction

    // Without a reference every decision is set by leakage, modelled as a fixed pseudo-random
    // answer for each branch and trial code.
    function automatic logic leakage_answer(int branch, logic [4:0] code);
        int unsigned mix = leakage_seed * 32'd2654435761 + branch * 32'd40503 + code * 32'd97;
        mix = mix ^ (mix >> 13);
        mix = mix * 32'd1274126177;
        return mix[16];
    endfunction

    function automatic logic is_below(int branch, logic [4:0] code);
        case (comparator)
            ANALOG:     return branch_current(branch, code) < sink_current;
            STUCK_HIGH: return 1'b1;
            STUCK_LOW:  return 1'b0;
            default:    return leakage_answer(branch, code);
        endcase
    endfunction

    function automatic logic [4:0] ideal_code(int branch);
        logic [4:0] code = 5'd0;
        for (int k = 4; k >= 0; k--)
            if (is_below(branch, code | (5'd1 << k)))
                code |= 5'd1 << k;
        return code;
    endfunction

    // PARTS
    task automatic seeded_part(int seed);
        int state = seed;
        comparator   = ANALOG;
        sink_current = 20.0 * (1.0 + 0.0025 * $dist_normal(state, 0, 1000) / 1000.0);
        for (int i = 0; i < 4; i++) begin
            main_current[i] = 17.0 * (1.0 + 0.08 * $dist_uniform(state, -1000, 1000) / 1000.0);
            for (int k = 0; k < 5; k++)
                leg_current[i][k] = 0.2 * (1 << k)
                                  * (1.0 + 0.02 * $dist_normal(state, 0, 1000) / 1000.0 / $sqrt(1.0 * (1 << k)));
        end
    endtask

    task automatic ideal_part(real main0, real main1, real main2, real main3);
        comparator      = ANALOG;
        sink_current    = 20.0;
        main_current[0] = main0;
        main_current[1] = main1;
        main_current[2] = main2;
        main_current[3] = main3;
        for (int i = 0; i < 4; i++)
            for (int k = 0; k < 5; k++)
                leg_current[i][k] = 0.2 * (1 << k);
    endtask

    // COMPARATOR
    // The answer is valid only with one branch on sense, its park gate open and the autozero
    // open, and only from 200 ns after the last switch. It is unknown otherwise, so that a sample
    // at the wrong time shows.
    logic        answer = 1'bx;
    int unsigned switch_count = 0;

    function automatic int sensed_branch();
        case (sel)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    task automatic settle_answer(int unsigned stamp);
        int branch;
        #(ANSWER_DELAY);
        branch = sensed_branch();
        if (stamp == switch_count && az === 1'b0 && branch >= 0 && park[branch] === 1'b0)
            answer = is_below(branch, trim[5 * branch +: 5]);
    endtask

    always @(az or sel or park or trim) begin
        switch_count++;
        answer = 1'bx;
        fork
            settle_answer(switch_count);
        join_none
    end

    assign below = (comparator == STUCK_HIGH) ? 1'b1
                 : (comparator == STUCK_LOW)  ? 1'b0
                 : answer;

    // FAILURE RECORD
    typedef enum {CODES, DONE_AT, DONE_WITHIN, STABLE, CONNECTED, SENSE, DECISIONS, SCHEDULE, RESET_STATE,
                  CHECK_COUNT} check_t;

    string case_name;
    bit    failed [CHECK_COUNT];
    int    failures = 0;

    function automatic string check_name(check_t check);
        case (check)
            CODES:          return "final codes";
            DONE_AT:        return "done at cycle 53";
            DONE_WITHIN:    return "done within 60 cycles";
            STABLE:         return "codes stable from deliver on";
            CONNECTED:      return "every branch connected";
            SENSE:          return "one branch on sense";
            DECISIONS:      return "decisions";
            SCHEDULE:       return "sequence schedule";
            RESET_STATE:    return "reset state";
            default:        return "unknown check";
        endcase
    endfunction

    task automatic fail(check_t check, string detail);
        if (!failed[check]) begin
            failed[check] = 1'b1;
            failures++;
            $display("FAILED %s: %s (%s at %0.0f ns)", case_name, check_name(check), detail, $realtime);
        end
    endtask

    // CYCLE COUNT
    // Cycle 0 starts when the later of rst_n and en rises, and cycle n at the n-th rising clock
    // edge after it.
    logic released;
    int   cycle = 0;
    int   done_cycle = -1;

    assign released = rst_n & en;

    always @(posedge released) begin
        cycle       = 0;
        done_cycle  = -1;
    end

    always @(posedge clk)
        if (released === 1'b1)
            cycle++;

    // RESET STATE
    task automatic check_reset_state();
        if (trim !== START_CODES || sel !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b1
            || deliver !== 1'b0 || done !== 1'b0)
            fail(RESET_STATE, $sformatf("trim %h sel %b park %b az %b cal %b deliver %b done %b",
                                        trim, sel, park, az, cal, deliver, done));
    endtask

    always @(negedge released) begin
        #(SETTLED);
        check_reset_state();
    end

    // CONNECTIONS
    // Every branch has its gate to sense or to park closed until deliver, and two branches share
    // the sense node only at a handover (adjacent branches, both parked, autozero closed, one cycle).
    task automatic check_connections();
        int on_sense = 0;
        for (int i = 0; i < 4; i++) begin
            if (deliver !== 1'b1 && sel[i] !== 1'b1 && park[i] !== 1'b1)
                fail(CONNECTED, $sformatf("branch %0d with sel %b park %b", i, sel, park));
            if (sel[i] !== 1'b0)
                on_sense++;
        end
        if (on_sense > 1 && !(sel === 4'b0011 || sel === 4'b0110 || sel === 4'b1100))
            fail(SENSE, $sformatf("sel %b", sel));
        if (on_sense == 2 && ((sel & park) !== sel || az !== 1'b1))
            fail(SENSE, $sformatf("handover with sel %b park %b az %b", sel, park, az));
    endtask

    always @(sel or park or deliver or az) begin
        #(SETTLED);
        check_connections();
    end

    always @(clk) begin
        #(SETTLED);
        check_connections();
    end

    logic [3:0] previous_sel = 4'b0000;

    always @(negedge clk) begin
        if ((sel === 4'b0011 || sel === 4'b0110 || sel === 4'b1100) && sel === previous_sel)
            fail(SENSE, $sformatf("handover with sel %b for more than one cycle", sel));
        previous_sel = sel;
    end

    // DECISIONS
    // At every rising edge the codes must move exactly as the comparator's answer at that edge
    // says: an evaluation clears its trial bit when the branch was above the sink and sets the
    // next trial bit, and every other edge leaves the codes alone.
    function automatic logic [19:0] expected_codes(logic [19:0] codes, logic [3:0] sensed, logic [3:0] parked,
                                                   logic autozero, logic answer_at_edge);
        logic [4:0] code;
        int         branch = -1;
        int         trial = -1;
        for (int i = 0; i < 4; i++)
            if (sensed === (4'b0001 << i))
                branch = i;
        if (autozero !== 1'b0 || branch < 0 || parked[branch] !== 1'b0)
            return codes;
        code = codes[5 * branch +: 5];
        for (int k = 4; k >= 0; k--)
            if (code[k] === 1'b1)
                trial = k;
        if (trial < 0)
            return 20'bx;
        if (answer_at_edge === 1'b0)
            code[trial] = 1'b0;
        else if (answer_at_edge !== 1'b1)
            return 20'bx;
        if (trial > 0)
            code[trial - 1] = 1'b1;
        codes[5 * branch +: 5] = code;
        return codes;
    endfunction

    always @(posedge clk) begin
        logic [19:0] codes_before;
        logic [19:0] codes_after;
        logic [3:0]  sel_before;
        logic [3:0]  park_before;
        logic        az_before;
        logic        below_before;
        if (released === 1'b1) begin
            codes_before = trim;
            sel_before   = sel;
            park_before  = park;
            az_before    = az;
            below_before = below;
            #(SETTLED);
            codes_after = expected_codes(codes_before, sel_before, park_before, az_before, below_before);
            if (released === 1'b1 && trim !== codes_after)
                fail(DECISIONS, $sformatf("codes %h to %h with sel %b park %b az %b below %b, expected %h",
                                          codes_before, trim, sel_before, park_before, az_before, below_before,
                                          codes_after));
        end
    end

    // SCHEDULE
    // Sampled in the middle of every cycle against the calibration sequence.
    task automatic check_schedule(int n);
        int branch = (n - 6) / 11;
        int slot   = (n - 6) % 11;
        string seen = $sformatf("cycle %0d: trim %h sel %b park %b az %b cal %b deliver %b done %b",
                                n, trim, sel, park, az, cal, deliver, done);
        if (n <= 5) begin
            if (trim !== START_CODES || sel !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b1
                || deliver !== 1'b0 || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else if (n == 6) begin
            if (trim !== START_CODES || sel !== 4'b0001 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b1
                || deliver !== 1'b0 || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else if (n <= 49 && slot == 0) begin
            if (sel[branch] !== 1'b1 || (sel & ~(4'b0011 << (branch - 1))) !== 4'b0000 || park !== 4'b1111
                || az !== 1'b1 || cal !== 1'b1 || deliver !== 1'b0 || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else if (n <= 49) begin
            if (sel !== (4'b0001 << branch) || park !== ~(4'b0001 << branch) || az !== slot[0]
                || cal !== 1'b1 || deliver !== 1'b0 || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else if (n == 50) begin
            if ((sel & 4'b0111) !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b1 || deliver !== 1'b1
                || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else if (n <= 52) begin
            if (sel !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b0 || deliver !== 1'b1
                || done !== 1'b0)
                fail(SCHEDULE, seen);
        end else begin
            if (sel !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b0 || deliver !== 1'b1
                || done !== 1'b1)
                fail(SCHEDULE, seen);
        end
    endtask

    always @(negedge clk)
        if (released === 1'b1)
            check_schedule(cycle);
        else if (released === 1'b0)
            check_reset_state();

    // DONE AND STABLE CODES
    real         deliver_at = -1.0;
    logic [19:0] codes_mid_cycle;

    always @(negedge clk)
        codes_mid_cycle = trim;

    always @(posedge deliver)
        deliver_at = $realtime;

    always @(trim)
        if (deliver === 1'b1 && released === 1'b1 && $realtime > deliver_at)
            fail(STABLE, $sformatf("codes changed to %h after deliver", trim));

    always @(posedge done) begin
        done_cycle = cycle;
        #(SETTLED);
        if (trim !== codes_mid_cycle)
            fail(STABLE, $sformatf("codes %h when done rose, %h in the cycle before", trim, codes_mid_cycle));
    end

    // CASE SEQUENCE
    // A case takes its name once the previous one is held in reset, so that no failure of the
    // previous case is counted against it.
    task automatic begin_case(string name);
        @(negedge clk);
        rst_n = 1'b0;
        en    = 1'b1;
        #(2 * SETTLED);
        case_name = name;
        for (int c = 0; c < CHECK_COUNT; c++)
            failed[c] = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic end_case(logic [19:0] expected);
        for (int n = 0; n < CYCLE_LIMIT && done !== 1'b1; n++)
            @(negedge clk);
        wait_cycles(3);
        if (done_cycle != DONE_CYCLE)
            fail(DONE_AT, $sformatf("done at cycle %0d", done_cycle));
        if (done_cycle < 0 || done_cycle > DONE_LIMIT)
            fail(DONE_WITHIN, $sformatf("done at cycle %0d", done_cycle));
        $display("%s: codes %0d %0d %0d %0d, done at cycle %0d", case_name, trim[4:0], trim[9:5], trim[14:10],
                 trim[19:15], done_cycle);
        for (int i = 0; i < 4; i++)
            if (trim[5 * i +: 5] !== expected[5 * i +: 5])
                fail(CODES, $sformatf("branch %0d code %0d, expected %0d", i, trim[5 * i +: 5], expected[5 * i +: 5]));
    endtask

    function automatic logic [19:0] ideal_codes();
        logic [19:0] codes;
        for (int i = 0; i < 4; i++)
            codes[5 * i +: 5] = ideal_code(i);
        return codes;
    endfunction

    task automatic plain_case(string name);
        begin_case(name);
        rst_n = 1'b1;
        end_case(ideal_codes());
    endtask

    // CASES
    initial begin
        // Seeded parts
        for (int seed = 1; seed <= 6; seed++) begin
            seeded_part(seed);
            plain_case($sformatf("seeded part %0d", seed));
        end

        // Both ends of the trim range
        ideal_part(21.5, 12.5, 17.1, 13.85);
        plain_case("range ends");

        // Second rst_n pulse over two edges during branch 2
        seeded_part(7);
        begin_case("second reset pulse");
        rst_n = 1'b1;
        wait_cycles(30);
        rst_n = 1'b0;
        wait_cycles(2);
        #(PERIOD / 4);
        rst_n = 1'b1;
        end_case(ideal_codes());

        // Second rst_n pulse between two edges during branch 3
        seeded_part(8);
        begin_case("short reset pulse");
        rst_n = 1'b1;
        wait_cycles(40);
        #(PERIOD / 10);
        rst_n = 1'b0;
        #(PERIOD / 10);
        rst_n = 1'b1;
        end_case(ideal_codes());

        // Reset after done, then a different part
        seeded_part(9);
        begin_case("reset after done");
        rst_n = 1'b1;
        end_case(ideal_codes());
        seeded_part(10);
        rst_n = 1'b0;
        wait_cycles(1);
        rst_n = 1'b1;
        end_case(ideal_codes());

        // en low during branch 1
        seeded_part(11);
        begin_case("enable low mid-search");
        rst_n = 1'b1;
        wait_cycles(23);
        en = 1'b0;
        wait_cycles(4);
        en = 1'b1;
        end_case(ideal_codes());

        // en low while rst_n rises
        seeded_part(12);
        begin_case("enable low at release");
        en = 1'b0;
        rst_n = 1'b1;
        wait_cycles(5);
        en = 1'b1;
        end_case(ideal_codes());

        // Stuck comparators and a missing reference
        seeded_part(13);
        comparator = STUCK_HIGH;
        begin_case("comparator stuck high");
        rst_n = 1'b1;
        end_case({4{5'd31}});

        comparator = STUCK_LOW;
        begin_case("comparator stuck low");
        rst_n = 1'b1;
        end_case({4{5'd0}});

        for (int seed = 1; seed <= 2; seed++) begin
            comparator   = LEAKAGE;
            leakage_seed = seed;
            plain_case($sformatf("no reference %0d", seed));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
