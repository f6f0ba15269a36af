module hbc_tester #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             rclk,
    input  logic             start,
    input  logic [WIDTH-1:0] window,
    input  logic             shift,
    output logic             busy,
    output logic             done,
    output logic             sdo
);

    typedef enum logic [1:0] {
        IDLE  = 2'd0,
        COUNT = 2'd1,
        READY = 2'd2
    } state_t;

    logic             reset_meta, reset_sync_n;
    logic             rclk_meta, rclk_sync, rclk_last;
    logic             start_last;
    logic             rclk_rise, start_rise;
    logic [WIDTH-1:0] remaining;
    logic [WIDTH-1:0] count, count_next;
    logic [WIDTH-1:0] shifter;
    state_t           state;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // rclk synchroniser and edge detect
    // only this one bit crosses from rclk, so no multi-bit value is sampled while it moves
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            rclk_meta  <= 1'b0;
            rclk_sync  <= 1'b0;
            rclk_last  <= 1'b0;
            start_last <= 1'b0;
        end else begin
            rclk_meta  <= rclk;
            rclk_sync  <= rclk_meta;
            rclk_last  <= rclk_sync;
            start_last <= start;
        end
    end

    assign rclk_rise  = rclk_sync & ~rclk_last;
    assign start_rise = start & ~start_last;
    assign count_next = count + WIDTH'(rclk_rise);

    // window, count and shift-out
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= IDLE;
            remaining <= '0;
            count     <= '0;
            shifter   <= '0;
        end else if (start_rise) begin
            state     <= COUNT;
            remaining <= window;
            count     <= '0;
            shifter   <= '0;
            if (window == '0)
                state <= READY;
        end else begin
            case (state)
                COUNT: begin
                    count     <= count_next;
                    remaining <= remaining - 1'b1;
                    if (remaining == WIDTH'(1)) begin
                        state   <= READY;
                        shifter <= count_next;
                    end
                end
                READY: begin
                    if (shift)
                        shifter <= {shifter[WIDTH-2:0], 1'b0};
                end
                default: ;
            endcase
        end
    end

    assign busy = (state == COUNT);
    assign done = (state == READY);
    assign sdo  = shifter[WIDTH-1];

endmodule
