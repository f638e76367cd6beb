// Smira logic with the detector's window flop for d_cosim

module smira_bench (
    input  wire [27:0] din,
    output wire [30:0] dout
);

    wire        ref_clk = din[27];
    wire        rst_n = din[26];
    wire        wide = din[25];
    wire [11:0] q = din[24:13];
    wire        reg_we = din[12];
    wire [3:0] reg_addr = din[11:8];
    wire [7:0] reg_wdata = din[7:0];

    wire [4:0] band;
    wire [4:0] trim;
    wire       en, force_en, precharge, cal, gate;
    wire [1:0] force_sel;
    wire [2:0] s;
    wire       lock, lol, cal_fail;
    wire [7:0] reg_rdata;

    // Drop phase_ok for a reference cycle in which a detector pulse outgrew the window
    reg [7:0] wide_count;
    reg [7:0] wide_seen;
    reg       phase_ok;
    always @(posedge wide or negedge rst_n) begin
        if (!rst_n)
            wide_count <= 8'd0;
        else
            wide_count <= wide_count + 8'd1;
    end
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            wide_seen <= 8'd0;
            phase_ok <= 1'b0;
        end else begin
            wide_seen <= wide_count;
            phase_ok <= wide_count == wide_seen;
        end
    end

    smira_logic logic_core (
        .ref_clk(ref_clk), .rst_n(rst_n), .phase_ok(phase_ok), .q(q),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .en(en), .force_en(force_en), .force_sel(force_sel),
        .precharge(precharge), .cal(cal), .gate(gate), .s(s),
        .lock(lock), .lol(lol), .cal_fail(cal_fail)
    );

    assign dout = {band, trim, en, force_en, force_sel, precharge, cal, gate, s,
                   lock, lol, cal_fail, reg_rdata};

endmodule
