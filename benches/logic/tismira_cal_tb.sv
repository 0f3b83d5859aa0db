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

    // Phase codes of the sequencer, for the cases that look inside it
    localparam logic [2:0] SETTLE   = 3'd0;
    localparam logic [2:0] SEARCH   = 3'd1;
    localparam logic [2:0] RELEASE  = 3'd3;
    localparam logic [2:0] RECOVER  = 3'd4;
    localparam logic [2:0] FINISHED = 3'd5;

    // DEVICE UNDER TEST
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        below;
    logic        range_5u = 1'b0;
    logic [19:0] trim;
    logic [3:0]  sel;
    logic [3:0]  park;
    logic        az;
    logic        cal;
    logic        deliver;
    logic        done;
    logic        range_latched;

    tismira_cal dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // BRANCH MODEL
    // Each range has its own currents (index 1 for the 5 uA range), so that a search run in the
    // wrong range ends at other codes.
    typedef enum {ANALOG, STUCK_HIGH, STUCK_LOW, LEAKAGE} comparator_t;

    real         main_current [2][4];    // uA, untrimmed branch
    real         leg_current [2][4][5];  // uA, trim leg k of branch i
    real         sink_current [2];       // uA, twice the reference
    comparator_t comparator = ANALOG;
    int          leakage_seed;

    function automatic real branch_current(int range, int branch, logic [4:0] code);
        real sum = main_current[range][branch];
        for (int k = 0; k < 5; k++)
            if (code[k])
                sum += leg_current[range][branch][k];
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

    function automatic logic is_below(int range, int branch, logic [4:0] code);
        case (comparator)
            ANALOG:     return branch_current(range, branch, code) < sink_current[range];
            STUCK_HIGH: return 1'b1;
            STUCK_LOW:  return 1'b0;
            default:    return leakage_answer(branch, code);
        endcase
    endfunction

    function automatic logic [4:0] ideal_code(int range, int branch);
        logic [4:0] code = 5'd0;
        for (int k = 4; k >= 0; k--)
            if (is_below(range, branch, code | (5'd1 << k)))
                code |= 5'd1 << k;
        return code;
    endfunction

    // PARTS
    // The 5 uA range has a quarter of the currents and twice the relative spread.
    task automatic seeded_part(int seed);
        int  state = seed;
        real scale;
        real spread;
        comparator = ANALOG;
        for (int range = 0; range < 2; range++) begin
            scale  = (range == 0) ? 1.0 : 0.25;
            spread = (range == 0) ? 1.0 : 2.0;
            sink_current[range] = 20.0 * scale * (1.0 + spread * 0.0025 * $dist_normal(state, 0, 1000) / 1000.0);
            for (int i = 0; i < 4; i++) begin
                main_current[range][i] = 17.0 * scale
                                       * (1.0 + 0.08 * $dist_uniform(state, -1000, 1000) / 1000.0);
                for (int k = 0; k < 5; k++)
                    leg_current[range][i][k] = 0.2 * scale * (1 << k)
                        * (1.0 + spread * 0.02 * $dist_normal(state, 0, 1000) / 1000.0 / $sqrt(1.0 * (1 << k)));
            end
        end
    endtask

    task automatic ideal_part(real main0, real main1, real main2, real main3);
        real scale;
        comparator = ANALOG;
        for (int range = 0; range < 2; range++) begin
            scale = (range == 0) ? 1.0 : 0.25;
            sink_current[range]    = 20.0 * scale;
            main_current[range][0] = main0 * scale;
            main_current[range][1] = main1 * scale;
            main_current[range][2] = main2 * scale;
            main_current[range][3] = main3 * scale;
            for (int i = 0; i < 4; i++)
                for (int k = 0; k < 5; k++)
                    leg_current[range][i][k] = 0.2 * scale * (1 << k);
        end
    endtask

    // COMPARATOR
    // The answer is valid only with one branch on sense, its park gate open, the autozero open and
    // the range known, and only from 200 ns after the last switch. It is unknown otherwise, so
    // that a sample at the wrong time shows. The analog follows range_latched.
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
        if (stamp == switch_count && az === 1'b0 && branch >= 0 && park[branch] === 1'b0
            && (range_latched === 1'b0 || range_latched === 1'b1))
            answer = is_below(range_latched, branch, trim[5 * branch +: 5]);
    endtask

    always @(az or sel or park or trim or range_latched) begin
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
                  RANGE, RESTART, PHASE_REACHED, CHECK_COUNT} check_t;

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
            RANGE:          return "range latch";
            RESTART:        return "return to SETTLE";
            PHASE_REACHED:  return "phase under test reached";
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
    // edge after it. A case that forces an unused phase code starts the count again at the edge
    // that leaves it, and sets forced_restart until then so that the checks of the codes pass
    // over that edge.
    logic released;
    int   cycle = 0;
    int   done_cycle = -1;
    bit   forced_restart = 1'b0;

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

    // RANGE
    // range_latched must follow range_5u while rst_n or en is low and keep the value it had at the
    // release until the next reset.
    logic range_expected = 1'b0;

    always @(range_5u or released)
        if (released !== 1'b1)
            range_expected = range_5u;

    task automatic check_range();
        if (range_latched !== range_expected)
            fail(RANGE, $sformatf("range_latched %b, expected %b, with range_5u %b rst_n %b en %b",
                                  range_latched, range_expected, range_5u, rst_n, en));
    endtask

    always @(range_5u or range_latched or released) begin
        #(SETTLED);
        check_range();
    end

    always @(negedge clk)
        check_range();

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
        if (released === 1'b1 && !forced_restart) begin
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
        if (deliver === 1'b1 && released === 1'b1 && !forced_restart && $realtime > deliver_at)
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
        $display("%s: codes %0d %0d %0d %0d in the %0d uA range, done at cycle %0d", case_name, trim[4:0],
                 trim[9:5], trim[14:10], trim[19:15], range_expected ? 5 : 20, done_cycle);
        for (int i = 0; i < 4; i++)
            if (trim[5 * i +: 5] !== expected[5 * i +: 5])
                fail(CODES, $sformatf("branch %0d code %0d, expected %0d", i, trim[5 * i +: 5], expected[5 * i +: 5]));
    endtask

    // Codes of an ideal search in the range the bench expects to be latched
    function automatic logic [19:0] ideal_codes();
        logic [19:0] codes;
        for (int i = 0; i < 4; i++)
            codes[5 * i +: 5] = ideal_code(range_expected, i);
        return codes;
    endfunction

    task automatic expect_range(logic value, string when);
        #(SETTLED);
        if (range_latched !== value)
            fail(RANGE, $sformatf("range_latched %b %s, expected %b", range_latched, when, value));
    endtask

    task automatic expect_phase(logic [2:0] phase, string when);
        if (dut.phase !== phase)
            fail(PHASE_REACHED, $sformatf("phase %0d %s, expected %0d", dut.phase, when, phase));
    endtask

    // rst_n or en falls in the middle of a cycle, is held low for two cycles and rises again.
    task automatic interrupt(bit with_enable, int at_cycle, logic [2:0] phase);
        rst_n = 1'b1;
        wait_cycles(at_cycle);
        expect_phase(phase, $sformatf("at cycle %0d", at_cycle));
        if (with_enable)
            en = 1'b0;
        else
            rst_n = 1'b0;
        #(SETTLED);
        if (dut.phase !== SETTLE || cal !== 1'b1 || deliver !== 1'b0 || done !== 1'b0)
            fail(RESTART, $sformatf("phase %0d cal %b deliver %b done %b after the fall", dut.phase, cal, deliver,
                                    done));
        wait_cycles(2);
        rst_n = 1'b1;
        en    = 1'b1;
    endtask

    // The phase register is forced to an unused code in the middle of a cycle, and must be back in
    // SETTLE with the counters, codes and controls restarted after the next rising edge. The task is
    // static because a force may not name an automatic argument.
    task force_phase(logic [2:0] code);
        forced_restart = 1'b1;
        force dut.phase = code;
        #(SETTLED);
        release dut.phase;
        expect_phase(code, "after the force");
        @(posedge clk);
        #(SETTLED);
        cycle          = 0;
        done_cycle     = -1;
        forced_restart = 1'b0;
        if (dut.phase !== SETTLE || dut.settle !== 3'd0 || dut.branch !== 2'd0 || dut.slot !== 4'd0
            || trim !== START_CODES || sel !== 4'b0000 || park !== 4'b1111 || az !== 1'b1 || cal !== 1'b1
            || deliver !== 1'b0 || done !== 1'b0)
            fail(RESTART, $sformatf("phase %0d settle %0d branch %0d slot %0d trim %h sel %b park %b after the edge",
                                    dut.phase, dut.settle, dut.branch, dut.slot, trim, sel, park));
    endtask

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

        // Both ranges through a whole calibration
        for (int range = 0; range < 2; range++) begin
            seeded_part(14);
            range_5u = range;
            plain_case($sformatf("%0d uA range", range ? 5 : 20));
        end

        // range_5u followed while rst_n is low, then while en is low with rst_n high
        seeded_part(15);
        range_5u = 1'b0;
        begin_case("range followed in reset");
        for (int n = 0; n < 4; n++) begin
            range_5u = !range_5u;
            expect_range(range_5u, "with rst_n low");
            wait_cycles(1);
        end
        en    = 1'b0;
        rst_n = 1'b1;
        for (int n = 0; n < 3; n++) begin
            range_5u = !range_5u;
            expect_range(range_5u, "with en low");
            wait_cycles(1);
        end
        en = 1'b1;
        expect_range(1'b1, "at the release");
        end_case(ideal_codes());

        // range_5u frozen at the release in both directions, a change in the search ignored until
        // the next reset
        for (int range = 0; range < 2; range++) begin
            seeded_part(16 + range);
            range_5u = range;
            begin_case($sformatf("range frozen from the %0d uA range", range ? 5 : 20));
            rst_n = 1'b1;
            wait_cycles(20);
            range_5u = !range;
            expect_range(range, "after a change in the search");
            end_case(ideal_codes());
            expect_range(range, "after done");
            rst_n = 1'b0;
            expect_range(!range, "in the next reset");
            wait_cycles(1);
            rst_n = 1'b1;
            end_case(ideal_codes());
        end

        // Range changed during an en pulse and during an rst_n pulse in branch 1
        for (int with_enable = 0; with_enable < 2; with_enable++) begin
            seeded_part(18 + with_enable);
            range_5u = 1'b0;
            begin_case(with_enable ? "range change in an en pulse" : "range change in an rst_n pulse");
            rst_n = 1'b1;
            wait_cycles(25);
            if (with_enable)
                en = 1'b0;
            else
                rst_n = 1'b0;
            wait_cycles(1);
            range_5u = 1'b1;
            expect_range(1'b1, "in the pulse");
            wait_cycles(2);
            rst_n = 1'b1;
            en    = 1'b1;
            end_case(ideal_codes());
        end

        // rst_n and en falling in RELEASE (cycle 51) and RECOVER (cycle 52)
        range_5u = 1'b0;
        for (int with_enable = 0; with_enable < 2; with_enable++)
            for (int at_cycle = 51; at_cycle <= 52; at_cycle++) begin
                seeded_part(20 + 2 * with_enable + at_cycle - 51);
                begin_case($sformatf("%0s low in %0s", with_enable ? "en" : "rst_n",
                                     at_cycle == 51 ? "RELEASE" : "RECOVER"));
                interrupt(with_enable, at_cycle, at_cycle == 51 ? RELEASE : RECOVER);
                end_case(ideal_codes());
            end

        // Unused phase codes, 6 in branch 2 and 7 after done
        seeded_part(24);
        begin_case("unused phase 6 in the search");
        rst_n = 1'b1;
        wait_cycles(30);
        expect_phase(SEARCH, "at cycle 30");
        force_phase(3'd6);
        end_case(ideal_codes());

        seeded_part(25);
        range_5u = 1'b1;
        begin_case("unused phase 7 after done");
        rst_n = 1'b1;
        end_case(ideal_codes());
        expect_phase(FINISHED, "after done");
        force_phase(3'd7);
        end_case(ideal_codes());

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
