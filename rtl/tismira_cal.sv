// Successive-approximation trim sequencer for the four Tismira branches.

module tismira_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        below,     // branch current below the sink
    input  logic        range_5u,  // 5 uA outputs
    output logic [19:0] trim,      // branch i, bit k at 5*i + k
    output logic [3:0]  sel,       // d to sense
    output logic [3:0]  park,      // d to park
    output logic        az,
    output logic        cal,
    output logic        deliver,
    output logic        done,
    output logic        range_latched
);

    // PHASES
    // Plain codes rather than an enum, so that a testbench can force an unused one.
    localparam logic [2:0] SETTLE   = 3'd0;
    localparam logic [2:0] SEARCH   = 3'd1;
    localparam logic [2:0] DELIVER  = 3'd2;
    localparam logic [2:0] RELEASE  = 3'd3;
    localparam logic [2:0] RECOVER  = 3'd4;
    localparam logic [2:0] FINISHED = 3'd5;

    localparam logic [2:0] SETTLE_LAST = 3'd5;    // cycles 0 to 5 let the bias lines settle
    localparam logic [3:0] SLOT_LAST   = 4'd10;   // handover, then five trial/evaluate pairs

    logic       reset_n;
    logic       restart;

    // Kept in its own binary code, because Yosys would otherwise recode the phase one-hot and drop
    // the return to SETTLE from the unused codes.
    (* fsm_encoding = "none" *) logic [2:0] phase;
    logic [2:0] phase_next;
    logic [2:0] settle, settle_next;
    logic [1:0] branch, branch_next;
    logic [3:0] slot, slot_next;

    assign reset_n = rst_n & en;

    // RANGE
    // Follows range_5u while the logic is held in reset and holds from the release on, so the
    // analog lines settle in the new range before the search and a change waits for the next
    // calibration. The assignment is blocking, as Verilator's lint asks of a latch, and nothing
    // in the sequencer reads the latch.
    always_latch
        if (!reset_n)
            range_latched = range_5u;

    // NEXT STATE
    always_comb begin
        phase_next  = phase;
        settle_next = settle;
        branch_next = branch;
        slot_next   = slot;
        restart     = 1'b0;
        case (phase)
            SETTLE:
                if (settle == SETTLE_LAST) begin
                    phase_next  = SEARCH;
                    branch_next = 2'd0;
                    slot_next   = 4'd0;
                end else begin
                    settle_next = settle + 3'd1;
                end
            SEARCH:
                if (slot != SLOT_LAST) begin
                    slot_next = slot + 4'd1;
                end else if (branch != 2'd3) begin
                    branch_next = branch + 2'd1;
                    slot_next   = 4'd0;
                end else begin
                    phase_next = DELIVER;
                end
            DELIVER:
                phase_next = RELEASE;
            RELEASE:
                phase_next = RECOVER;
            RECOVER:
                phase_next = FINISHED;
            FINISHED: ;
            // Unused codes restart the calibration
            default: begin
                phase_next  = SETTLE;
                settle_next = 3'd0;
                branch_next = 2'd0;
                slot_next   = 4'd0;
                restart     = 1'b1;
            end
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase  <= SETTLE;
            settle <= 3'd0;
            branch <= 2'd0;
            slot   <= 4'd0;
        end else begin
            phase  <= phase_next;
            settle <= settle_next;
            branch <= branch_next;
            slot   <= slot_next;
        end
    end

    // DECISIONS
    // An evaluate slot is even and nonzero; its bit is cleared on the edge that leaves it when the
    // branch was above the sink, and the next trial bit is set on that same edge.
    logic       evaluating, trial_next;
    logic [2:0] decided_bit, trial_bit;

    assign evaluating  = (phase == SEARCH) && (slot != 4'd0) && !slot[0];
    assign decided_bit = 3'd4 - 3'((slot - 4'd2) >> 1);
    assign trial_next  = (phase_next == SEARCH) && slot_next[0];
    assign trial_bit   = 3'd4 - 3'((slot_next - 4'd1) >> 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trim <= {4{5'b10000}};
        end else begin
            if (evaluating && !below)
                trim[5 * branch + decided_bit] <= 1'b0;
            if (trial_next)
                trim[5 * branch_next + trial_bit] <= 1'b1;
            if (restart)
                trim <= {4{5'b10000}};
        end
    end

    // CONTROLS
    // Registered from the next state so that no decode glitch reaches an analog switch. The branch
    // under test keeps its park gate closed through the handover, and the branch before it keeps
    // its sense gate closed until its park gate has closed. done waits two cycles after cal falls,
    // because switching the sink off kicks every output for about a microsecond.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sel     <= 4'b0000;
            park    <= 4'b1111;
            az      <= 1'b1;
            cal     <= 1'b1;
            deliver <= 1'b0;
            done    <= 1'b0;
        end else begin
            az      <= !((phase_next == SEARCH) && (slot_next != 4'd0) && !slot_next[0]);
            cal     <= (phase_next == SETTLE) || (phase_next == SEARCH) || (phase_next == DELIVER);
            deliver <= (phase_next != SETTLE) && (phase_next != SEARCH);
            done    <= (phase_next == FINISHED);

            for (int i = 0; i < 4; i++) begin
                sel[i]  <= ((phase_next == SEARCH) && (branch_next == 2'(i)))
                        || ((phase_next == SEARCH) && (slot_next == 4'd0) && (i < 3) && (branch_next == 2'(i + 1)))
                        || ((phase_next == DELIVER) && (i == 3));
                park[i] <= !((phase_next == SEARCH) && (branch_next == 2'(i)) && (slot_next != 4'd0));
            end
        end
    end

endmodule
