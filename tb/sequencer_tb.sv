`timescale 1ns/1ps

module sequencer_tb;

    parameter int LEAD = 2;
    parameter int ROWS = 3;

    localparam realtime PERIOD = 50ns;
    localparam int ROW_LENGTH = 80;
    localparam int FRAME_LENGTH = LEAD + ROWS * ROW_LENGTH;
    localparam int REPORTED = 20;

    // row windows, first and last cycle of each; SHR, TX and SHS rise half a cycle into their first
    localparam int RESET_FROM = 0,  RESET_TO = 2;
    localparam int SHR_FROM   = 1,  SHR_TO   = 8;
    localparam int TX_FROM    = 9,  TX_TO    = 10;
    localparam int SHS_FROM   = 1,  SHS_TO   = 16;
    localparam int FLUSH_FROM = 60;

    typedef struct packed {
        logic pd;
        logic sel;
        logic rst;
        logic rd;
        logic tx;
        logic shr;
        logic shs;
        logic bh;
    } lines_t;

    // pd sel rst rd tx shr shs bh
    localparam lines_t POWER_DOWN = 8'b10010000;
    localparam lines_t FLUSHED = 8'b01100000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic rst, rd, tx, sel, shr, shs, pd, bh;
    lines_t observed;

    sequencer #(.LEAD(LEAD), .ROWS(ROWS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst(rst), .rd(rd), .tx(tx), .sel(sel), .shr(shr), .shs(shs), .pd(pd), .bh(bh)
    );

    assign observed = {pd, sel, rst, rd, tx, shr, shs, bh};

    always #(PERIOD / 2) clk = !clk;

    // reference model: clock edges since the accepted frame request, or -1 when idle
    int position = -1;
    int frames_done = 0;
    int frames_reset = 0;
    int starts_ignored = 0;
    int rows_seen = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (position >= LEAD)
                frames_reset++;
            position <= -1;
        end else if (position < 0) begin
            if (start === 1'b1)
                position <= 0;
        end else begin
            if (start === 1'b1)
                starts_ignored++;
            if ((position - LEAD) % ROW_LENGTH == ROW_LENGTH - 1 && position >= LEAD)
                rows_seen++;
            if (position == FRAME_LENGTH - 1) begin
                frames_done++;
                position <= -1;
            end else begin
                position <= position + 1;
            end
        end
    end

    // early: the first half of the cycle, where a line that rises late is still low in its first cycle
    function automatic lines_t predict(int at, bit early);
        lines_t lines;
        int row, cycle;
        bit flush;

        if (at < 0)
            return POWER_DOWN;

        lines = FLUSHED;
        if (at < LEAD)
            return lines;

        row = (at - LEAD) / ROW_LENGTH;
        cycle = (at - LEAD) % ROW_LENGTH;
        flush = (cycle >= FLUSH_FROM) && (row != ROWS - 1);
        lines.rst = (cycle >= RESET_FROM && cycle <= RESET_TO) || flush;
        lines.rd = !flush;
        lines.tx = cycle >= TX_FROM + early && cycle <= TX_TO;
        lines.shr = cycle >= SHR_FROM + early && cycle <= SHR_TO;
        lines.shs = cycle >= SHS_FROM + early && cycle <= SHS_TO;
        lines.bh = cycle > RESET_TO;
        return lines;
    endfunction

    // comparison
    int mismatches = 0;
    int unknown = 0;
    int samples = 0;
    int structural = 0;

    task automatic compare(string when, bit early = 1'b0);
        lines_t expected;
        logic [7:0] difference;

        expected = predict(position, early);
        difference = observed ^ expected;
        samples++;
        for (int i = 0; i < 8; i++) begin
            if (difference[i] !== 1'b0) begin
                mismatches++;
                if ($isunknown(observed[i]))
                    unknown++;
                if (mismatches <= REPORTED)
                    $display("mismatch at %0t (%s, position %0d): %s is %b, expected %b",
                             $time, when, position, line_name(i), observed[i], expected[i]);
            end
        end
    endtask

    function automatic string line_name(int index);
        case (index)
            0: return "bh";
            1: return "shs";
            2: return "shr";
            3: return "tx";
            4: return "rd";
            5: return "rst";
            6: return "sel";
            default: return "pd";
        endcase
    endfunction

    // every line changes on a rising clock edge or on reset, and only SHR, TX and SHS on a falling edge
    localparam lines_t LATE_LINES = 8'b00001110;
    realtime last_edge = -1.0;
    realtime last_fall = -1.0;
    realtime last_reset = -1.0;
    lines_t previous = POWER_DOWN;

    always @(posedge clk) last_edge = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(observed) begin
        if ($realtime != 0 && $realtime != last_edge && $realtime != last_reset
                && !($realtime == last_fall && ((observed ^ previous) & ~LATE_LINES) == 0)) begin
            mismatches++;
            if (mismatches <= REPORTED)
                $display("mismatch at %0t: an output changed away from its clock edge", $time);
        end
        previous = observed;
    end

    // a sample a quarter of a cycle after each rising edge, before the late lines rise
    always @(posedge clk) begin
        #(PERIOD / 4);
        compare("early", 1'b1);
    end

    task automatic run_cycles(int count);
        repeat (count) begin
            @(negedge clk);
            #(PERIOD / 4);
            compare("cycle");
        end
    endtask

    // a target the model never reaches ends the wait after two frames
    task automatic wait_position(int target);
        int count = 0;
        while (position != target && count <= 2 * FRAME_LENGTH) begin
            @(negedge clk);
            #(PERIOD / 4);
            compare("cycle");
            count++;
        end
        if (position != target) begin
            $display("structure: position %0d never reached", target);
            structural++;
        end
    endtask

    initial begin
        int middle_row;

        $timeformat(-9, 3, " ns", 0);

        // reset, released in mid-cycle
        repeat (3) @(negedge clk);
        compare("reset");
        #10ns rst_n = 1'b1;
        run_cycles(5);

        // first frame, with requests during the wake and in the middle of a row
        start = 1'b1;
        run_cycles(1);
        start = 1'b0;
        if (LEAD > 1) begin
            wait_position(1);
            start = 1'b1;
            run_cycles(1);
            start = 1'b0;
        end
        wait_position(LEAD + ROW_LENGTH / 2);
        start = 1'b1;
        run_cycles(7);
        start = 1'b0;
        wait_position(-1);
        run_cycles(12);

        // second frame, the request held across its end, which starts a third
        start = 1'b1;
        run_cycles(3);
        wait_position(FRAME_LENGTH - 2);
        run_cycles(4);
        start = 1'b0;

        // asynchronous reset in the middle of a row, away from both clock edges
        middle_row = ROWS / 2;
        wait_position(LEAD + middle_row * ROW_LENGTH + 37);
        @(posedge clk);
        #7ns rst_n = 1'b0;
        #1ps compare("reset asserted");
        start = 1'b1;
        run_cycles(3);
        start = 1'b0;
        #10ns rst_n = 1'b1;
        run_cycles(6);

        // a new frame after the reset
        start = 1'b1;
        run_cycles(1);
        start = 1'b0;
        wait_position(-1);
        run_cycles(10);

        if (frames_done != 3) begin
            $display("structure: %0d frames completed, expected 3", frames_done);
            structural++;
        end
        if (frames_reset != 1) begin
            $display("structure: %0d frames cut by reset, expected 1", frames_reset);
            structural++;
        end
        if (rows_seen != 3 * ROWS + middle_row) begin
            $display("structure: %0d rows read, expected %0d", rows_seen, 3 * ROWS + middle_row);
            structural++;
        end
        if (starts_ignored < 8) begin
            $display("structure: %0d frame requests during a frame, expected at least 8", starts_ignored);
            structural++;
        end

        $display("samples = %0d", samples);
        $display("mismatches = %0d", mismatches);
        $display("unknown = %0d", unknown);
        $display("structural = %0d", structural);
        $finish;
    end

endmodule
