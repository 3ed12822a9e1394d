`timescale 1ns/1ps

module reset_tb;

    parameter int LEAD = 2;
    parameter int ROWS = 3;

    localparam realtime PERIOD = 50ns;
    localparam int FRAME_LENGTH = LEAD + ROWS * 80;

    // every input starts unknown or undriven
    logic clk;
    logic rst_n;
    logic start = 1'bz;
    logic rst, rd, tx, sel, shr, shs, pd, bh;
    logic [7:0] lines;

    sequencer #(.LEAD(LEAD), .ROWS(ROWS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .rst(rst), .rd(rd), .tx(tx), .sel(sel), .shr(shr), .shs(shs), .pd(pd), .bh(bh)
    );

    assign lines = {pd, sel, rst, rd, tx, shr, shs, bh};

    bit running = 0;

    // the clock holds its level while stopped
    always begin
        #(PERIOD / 2);
        if (running)
            clk = !clk;
    end

    int samples = 0;
    int unknown = 0;

    task automatic sample(string when);
        samples++;
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(lines[i])) begin
                unknown++;
                if (unknown <= 20)
                    $display("unknown output at %0t (%s): lines %b", $time, when, lines);
            end
        end
    endtask

    // any change to an unknown level once reset has been applied
    bit applied = 0;

    always @(lines) begin
        #0;
        if (applied && $isunknown(lines))
            sample("change");
    end

    task automatic clock_cycles(int count, string when);
        repeat (count) begin
            @(negedge clk);
            sample(when);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset with no clock and every input unknown
        #7ns rst_n = 1'b0;
        applied = 1;
        #1ps sample("reset applied");
        repeat (10) #10ns sample("clock unknown");
        clk = 1'bz;
        repeat (5) #10ns sample("clock undriven");
        clk = 1'b0;
        repeat (5) #10ns sample("clock stopped");

        // clock running in reset with the frame request unknown
        start = 1'bx;
        running = 1;
        clock_cycles(8, "clock in reset");
        start = 1'b1;
        clock_cycles(2, "request in reset");
        start = 1'bx;
        clock_cycles(2, "clock in reset");

        // released, then a whole frame
        start = 1'b0;
        #10ns rst_n = 1'b1;
        clock_cycles(4, "idle");
        start = 1'b1;
        clock_cycles(1, "request");
        start = 1'b0;
        clock_cycles(FRAME_LENGTH + 4, "frame");

        // reset in a frame, with the clock stopped high and the request unknown
        start = 1'b1;
        clock_cycles(1, "request");
        start = 1'b0;
        clock_cycles(LEAD + 45, "frame");
        @(posedge clk);
        running = 0;
        start = 1'bx;
        #5ns rst_n = 1'b0;
        #1ps sample("reset applied");
        repeat (5) #10ns sample("clock stopped high");
        running = 1;
        clock_cycles(3, "clock in reset");
        start = 1'b0;
        #10ns rst_n = 1'b1;
        clock_cycles(5, "idle");

        $display("samples = %0d", samples);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
