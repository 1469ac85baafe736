// Register block, word-addressed, read and written on clk_word
//
// | address     | name      | fields                                                          |
// |-------------|-----------|-----------------------------------------------------------------|
// | 0x00        | CTRL      | 0 start (pulse), 1 dbi_en, 2 prbs_en, 3 force_codes, 4 scan_en,  |
// |             |           | 5 retry_upper_first                                             |
// | 0x04        | STATUS    | 0 done, 1 fail, 2 timeout, 7:4 phase, 11:8 bit slip, 12 scan done |
// | 0x08        | DLY       | 6:0 trained code, 22:16 override                                |
// | 0x0C-0x2C   | VREF0-8   | 5:0 trained code, 21:16 override                                |
// | 0x30-0x50   | ERR0-8    | 15:0 even sampler errors, 31:16 odd sampler errors, each the    |
// |             |           | words with a wrong bit, saturating at 255                       |
// | 0x54        | SCAN      | 6:0 delay code, 13:8 Vref code, 19:16 log2 of checked words,    |
// |             |           | 31 done; a write starts one scan point                          |
module regs #(
  parameter int PINS = 9
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [7:0]         address,
  input  logic               write,
  input  logic [31:0]        write_data,
  output logic [31:0]        read_data,

  output logic               start,
  output logic               dbi_en,
  output logic               prbs_en,
  output logic               force_codes,
  output logic               scan_en,
  output logic               retry_upper_first,
  output logic [6:0]         dly_override,
  output logic [PINS*6-1:0]  vref_override,
  output logic               scan_start,
  output logic [6:0]         scan_dly,
  output logic [5:0]         scan_vref,
  output logic [3:0]         scan_words_log2,

  input  logic               done,
  input  logic               fail,
  input  logic               timeout,
  input  logic [3:0]         phase,
  input  logic [3:0]         slip,
  input  logic               scan_done,
  input  logic [6:0]         trained_dly,
  input  logic [PINS*6-1:0]  trained_vref,
  input  logic [PINS*16-1:0] errors
);

  localparam logic [5:0] CTRL = 6'h00, STATUS = 6'h01, DLY = 6'h02, VREF0 = 6'h03,
                         ERR0 = 6'h0C, SCAN = 6'h15;

  logic [5:0] index;
  assign index = address[7:2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start <= 1'b0;
      dbi_en <= 1'b0;
      prbs_en <= 1'b0;
      force_codes <= 1'b0;
      scan_en <= 1'b0;
      retry_upper_first <= 1'b0;
      dly_override <= 7'd64;
      vref_override <= {PINS{6'd32}};
      scan_start <= 1'b0;
      scan_dly <= '0;
      scan_vref <= '0;
      scan_words_log2 <= 4'd4;
    end else begin
      start <= 1'b0;
      scan_start <= 1'b0;
      if (write) begin
        if (index == CTRL) begin
          start <= write_data[0];
          dbi_en <= write_data[1];
          prbs_en <= write_data[2];
          force_codes <= write_data[3];
          scan_en <= write_data[4];
          retry_upper_first <= write_data[5];
        end
        if (index == DLY) dly_override <= write_data[22:16];
        for (int p = 0; p < PINS; p++)
          if (index == VREF0 + 6'(p)) vref_override[p*6 +: 6] <= write_data[21:16];
        if (index == SCAN) begin
          scan_dly <= write_data[6:0];
          scan_vref <= write_data[13:8];
          scan_words_log2 <= write_data[19:16];
          scan_start <= 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      read_data <= '0;
      if (index == CTRL)
        read_data <= {26'd0, retry_upper_first, scan_en, force_codes, prbs_en, dbi_en, 1'b0};
      if (index == STATUS)
        read_data <= {19'd0, scan_done, slip, phase, 1'b0, timeout, fail, done};
      if (index == DLY)
        read_data <= {9'd0, dly_override, 9'd0, trained_dly};
      for (int p = 0; p < PINS; p++) begin
        if (index == VREF0 + 6'(p))
          read_data <= {10'd0, vref_override[p*6 +: 6], 10'd0, trained_vref[p*6 +: 6]};
        if (index == ERR0 + 6'(p))
          read_data <= {8'd0, errors[p*16+8 +: 8], 8'd0, errors[p*16 +: 8]};
      end
      if (index == SCAN)
        read_data <= {scan_done, 11'd0, scan_words_log2, 2'd0, scan_vref, 1'b0, scan_dly};
    end
  end

endmodule
