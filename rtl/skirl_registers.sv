// APB register block
`timescale 1ps/1fs

module skirl_registers #(
  parameter int         COUNT_WIDTH = 12,
  parameter int         LEVEL_WIDTH = 6,
  parameter logic [2:0] BAND_RESET = 3'd3,
  parameter logic [3:0] TRIM_RESET = 4'd8
) (
  input  logic                   clock,
  input  logic                   reset_n,

  // APB
  input  logic                   psel,
  input  logic                   penable,
  input  logic                   pwrite,
  input  logic [4:0]             paddr,
  /* verilator lint_off UNUSEDSIGNAL */  // The registers use the low bits only.
  input  logic [31:0]            pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]            prdata,
  output logic                   pslverr,

  // Control
  output logic                   enabled,
  output logic                   start,
  output logic                   restart,
  output logic                   manual,
  output logic [3:0]             divide_ratio,
  output logic [2:0]             manual_band,
  output logic [3:0]             manual_trim,

  // Status
  input  logic                   lock,
  input  logic                   busy,
  input  logic                   cal_fail,
  input  logic                   lock_fail,
  input  logic                   ready,
  input  logic [2:0]             band,
  input  logic [3:0]             trim,
  input  logic [COUNT_WIDTH-1:0] dcount,
  input  logic [LEVEL_WIDTH-1:0] level,
  input  logic                   low_pair,
  input  logic [COUNT_WIDTH-1:0] last_count,
  input  logic                   lock_lost,
  input  logic                   release_timeout,
  input  logic                   ref_lost
);

  localparam logic [2:0] ADDRESS_CTRL = 3'd0;
  localparam logic [2:0] ADDRESS_NSEL = 3'd1;
  localparam logic [2:0] ADDRESS_BAND = 3'd2;
  localparam logic [2:0] ADDRESS_TRIM = 3'd3;
  localparam logic [2:0] ADDRESS_STATUS = 3'd4;
  localparam logic [2:0] ADDRESS_KVCO = 3'd5;
  localparam logic [2:0] ADDRESS_COUNT = 3'd6;

  localparam logic [3:0] RATIO_LOW = 4'd12;
  localparam logic [3:0] RATIO_HIGH = 4'd14;
  localparam logic [3:0] RATIO_RESET = 4'd14;

  localparam int LEVEL_OFFSET = 16;
  localparam int LOW_PAIR_BIT = 24;

  logic [2:0]  word;
  logic        mapped;
  logic        write;
  logic        write_ctrl;
  logic        write_nsel;
  logic        write_status;
  logic        ratio_legal;
  logic        enable_bit;
  logic        loss_of_lock_sticky;
  logic        ref_lost_sticky;
  logic        release_timeout_sticky;
  logic [31:0] read_data;

  // Decode the address
  assign word         = paddr[4:2];
  assign mapped       = paddr[1:0] == 2'b00 && word <= ADDRESS_COUNT;
  assign write        = psel && penable && pwrite && mapped;
  assign write_ctrl   = write && word == ADDRESS_CTRL;
  assign write_nsel   = write && word == ADDRESS_NSEL;
  assign write_status = write && word == ADDRESS_STATUS;
  assign ratio_legal  = pwdata[3:0] >= RATIO_LOW && pwdata[3:0] <= RATIO_HIGH;

  // Strobes for the sequencer, taken on the write edge
  assign enabled = write_ctrl ? pwdata[0] : enable_bit;
  assign start   = write_ctrl && pwdata[0] && pwdata[1];
  assign restart = write_nsel && ratio_legal && pwdata[3:0] != divide_ratio && (busy || lock);

  // Write the control registers
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable_bit   <= 1'b0;
      manual       <= 1'b0;
      divide_ratio <= RATIO_RESET;
      manual_band  <= BAND_RESET;
      manual_trim  <= TRIM_RESET;
    end else if (write) begin
      case (word)
        ADDRESS_CTRL: begin
          enable_bit <= pwdata[0];
          manual     <= pwdata[2];
        end
        ADDRESS_NSEL: begin
          if (ratio_legal) begin
            divide_ratio <= pwdata[3:0];
          end
        end
        ADDRESS_BAND: manual_band <= pwdata[2:0];
        ADDRESS_TRIM: manual_trim <= pwdata[3:0];
        default: ;
      endcase
    end
  end

  // Set the sticky flags, each before its clear
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      loss_of_lock_sticky    <= 1'b0;
      ref_lost_sticky        <= 1'b0;
      release_timeout_sticky <= 1'b0;
    end else begin
      if (lock_lost || ref_lost) begin
        loss_of_lock_sticky <= 1'b1;
      end else if (write_status && pwdata[1]) begin
        loss_of_lock_sticky <= 1'b0;
      end
      if (ref_lost) begin
        ref_lost_sticky <= 1'b1;
      end else if (write_status && pwdata[6]) begin
        ref_lost_sticky <= 1'b0;
      end
      if (release_timeout) begin
        release_timeout_sticky <= 1'b1;
      end else if (write_status && pwdata[4]) begin
        release_timeout_sticky <= 1'b0;
      end
    end
  end

  // Select the read word
  always_comb begin
    read_data = '0;
    case (word)
      ADDRESS_CTRL: begin
        read_data[0] = enable_bit;
        read_data[2] = manual;
      end
      ADDRESS_NSEL:   read_data[3:0] = divide_ratio;
      ADDRESS_BAND:   read_data[2:0] = band;
      ADDRESS_TRIM:   read_data[3:0] = trim;
      ADDRESS_STATUS: read_data[7:0] = {lock_fail, ref_lost_sticky, ready, release_timeout_sticky, busy,
                                        cal_fail, loss_of_lock_sticky, lock};
      ADDRESS_KVCO: begin
        read_data[COUNT_WIDTH-1:0]           = dcount;
        read_data[LEVEL_OFFSET+:LEVEL_WIDTH] = level;
        read_data[LOW_PAIR_BIT]              = low_pair;
      end
      ADDRESS_COUNT:  read_data[COUNT_WIDTH-1:0] = last_count;
      default: ;
    endcase
  end

  // Register the read data in the setup phase, so prdata comes from a flop
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else if (psel && !penable) begin
      prdata  <= read_data;
      pslverr <= !mapped;
    end else if (!psel) begin
      pslverr <= 1'b0;
    end
  end

endmodule
