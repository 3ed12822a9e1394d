`timescale 1ns/1ps

module sequencer #(
    parameter int LEAD = 2,
    parameter int ROWS = 3
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic rst,
    output logic rd,
    output logic tx,
    output logic sel,
    output logic shr,
    output logic shs,
    output logic pd,
    output logic bh
);

    localparam int ROW_LENGTH  = 80;
    localparam int CYCLE_MAX   = (LEAD > ROW_LENGTH) ? LEAD : ROW_LENGTH;
    localparam int CYCLE_WIDTH = $clog2(CYCLE_MAX + 1);
    localparam int ROW_WIDTH   = $clog2(ROWS + 1);

    // row timing in clock cycles
    // SHR, SHS and TX rise on the falling edge in their first cycle, half a cycle late. The holds close
    // a cycle and a half before RST falls, so RST absorbs their step onto the column however far they
    // leaked in power-down, and late enough that the followers have risen from their power-down clamp
    // at a wake. TX rises half a cycle after SHR opens, so its feedthrough misses the reference sample.
    localparam logic [CYCLE_WIDTH-1:0] RESET_LAST  = CYCLE_WIDTH'(2);
    localparam logic [CYCLE_WIDTH-1:0] SHR_FIRST   = CYCLE_WIDTH'(1);
    localparam logic [CYCLE_WIDTH-1:0] SHR_LAST    = CYCLE_WIDTH'(8);
    localparam logic [CYCLE_WIDTH-1:0] TX_FIRST    = CYCLE_WIDTH'(9);
    localparam logic [CYCLE_WIDTH-1:0] TX_LAST     = CYCLE_WIDTH'(10);
    localparam logic [CYCLE_WIDTH-1:0] SHS_FIRST   = CYCLE_WIDTH'(1);
    localparam logic [CYCLE_WIDTH-1:0] SHS_LAST    = CYCLE_WIDTH'(16);
    localparam logic [CYCLE_WIDTH-1:0] FLUSH_FIRST = CYCLE_WIDTH'(60);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAKE = 2'd1;
    localparam logic [1:0] READ = 2'd2;

    logic [1:0]             state, state_next;
    logic [CYCLE_WIDTH-1:0] cycle, cycle_next;
    logic [ROW_WIDTH-1:0]   row, row_next;
    logic                   flush_next;
    logic                   shr_window, shs_window, tx_window;
    logic                   shr_late, shs_late, tx_late;

    // next state
    always_comb begin
        state_next = state;
        cycle_next = cycle + 1'b1;
        row_next   = row;

        case (state)
            IDLE: begin
                cycle_next = '0;
                row_next   = '0;
                if (start)
                    state_next = (LEAD == 0) ? READ : WAKE;
            end

            WAKE: begin
                if (cycle == CYCLE_WIDTH'(LEAD - 1)) begin
                    state_next = READ;
                    cycle_next = '0;
                end
            end

            READ: begin
                if (cycle == CYCLE_WIDTH'(ROW_LENGTH - 1)) begin
                    cycle_next = '0;
                    row_next   = row + 1'b1;
                    if (row == ROW_WIDTH'(ROWS - 1))
                        state_next = IDLE;
                end
            end

            default: begin
                state_next = IDLE;
                cycle_next = '0;
                row_next   = '0;
            end
        endcase
    end

    // FD is flushed (RST high, RD low) from FLUSH_FIRST to the end of each row and through WAKE, so every
    // reset starts from an empty FD and a column at its floor. The flush runs into the reset, and the last
    // row of a frame has none, so RST never falls on an empty FD and kicks it below VSS.
    assign flush_next = (cycle_next >= FLUSH_FIRST) && (row_next != ROW_WIDTH'(ROWS - 1));

    // The bias lines are held on their gates (bh high) from the end of the reset to the end of the row, so
    // both samples and the valid window see one frozen bias and its noise cancels under CDS. They are
    // refreshed from their diodes through the wake and in each row's reset cycles.

    // Outputs are decoded from the next state and registered, so every line changes on the clock edge
    // that starts its cycle and never glitches. SHR, SHS and TX are their windows gated by copies taken
    // on the falling edge, so they rise half a cycle late and fall on time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            cycle <= '0;
            row   <= '0;
            pd    <= 1'b1;
            sel   <= 1'b0;
            rst   <= 1'b0;
            rd    <= 1'b1;
            shr_window <= 1'b0;
            tx_window  <= 1'b0;
            shs_window <= 1'b0;
            bh    <= 1'b0;
        end else begin
            state <= state_next;
            cycle <= cycle_next;
            row   <= row_next;
            pd    <= (state_next == IDLE);
            sel   <= (state_next != IDLE);
            rst   <= ((state_next == READ) && ((cycle_next <= RESET_LAST) || flush_next)) || (state_next == WAKE);
            rd    <= !(((state_next == READ) && flush_next) || (state_next == WAKE));
            shr_window <= (state_next == READ) && (cycle_next >= SHR_FIRST) && (cycle_next <= SHR_LAST);
            tx_window  <= (state_next == READ) && (cycle_next >= TX_FIRST) && (cycle_next <= TX_LAST);
            shs_window <= (state_next == READ) && (cycle_next >= SHS_FIRST) && (cycle_next <= SHS_LAST);
            bh    <= (state_next == READ) && (cycle_next > RESET_LAST);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shr_late <= 1'b0;
            tx_late  <= 1'b0;
            shs_late <= 1'b0;
        end else begin
            shr_late <= shr_window;
            tx_late  <= tx_window;
            shs_late <= shs_window;
        end
    end

    assign shr = shr_window && shr_late;
    assign tx  = tx_window && tx_late;
    assign shs = shs_window && shs_late;

endmodule
