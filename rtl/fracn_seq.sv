`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_seq: start-up sequencer, band search, lock and tracking
// -------------------------------------------------------------------------------------------------

module fracn_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        manual,
  input  logic        track,
  input  logic [28:0] nf,
  input  logic [8:0]  band_manual,
  input  logic [15:0] settle_cycles,
  input  logic [9:0]  divclk_count,
  input  logic        pe_ok,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        watchdog_event,
  output logic [8:0]  band,
  output logic        hold,
  output logic        en,
  output logic        search,
  output logic        lock,
  output logic        lol_event,
  output logic        cal_err,
  output logic [3:0]  state
);

  // ---------------------------------------------------------------------------------- constants
  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] SETTLE  = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd3;
  localparam logic [3:0] LOCKED  = 4'd4;
  localparam logic [3:0] STOPPED = 4'd5;

  localparam logic [8:0] BAND_START   = 9'b10000_1000;  // coarse 16, fine 8
  localparam int         SEARCH_WAIT  = 32;             // code to ring to DIVCLK count
  localparam int         SEARCH_SPAN  = 256;            // REFCLK cycles of one count
  localparam int         LOCK_RUN     = 64;
  localparam int         MISS_RUN     = 8;
  localparam int         CAL_SPAN     = 1024;
  localparam int         TRACK_RUN    = 32;
  localparam int         TRACK_WAIT   = 256;

  // ---------------------------------------------------------------------------------- band search compare
  // Too fast when count x 26 exceeds 256 N.F, both sides scaled by 2^16 so that N.F keeps its
  // 24 fractional bits.
  logic [9:0]  count_start;
  logic [9:0]  count_span;
  logic [14:0] count_scaled;
  logic        too_fast;

  assign count_span   = divclk_count - count_start;
  assign count_scaled = 15'(count_span) * 15'd26;
  assign too_fast     = {count_scaled, 16'd0} > {2'b00, nf};

  // ---------------------------------------------------------------------------------- state
  logic        measuring;
  logic [3:0]  index;
  logic [15:0] timer;
  logic [6:0]  run;
  logic [10:0] cal_timer;
  logic        searched, at_low, at_high;
  logic [5:0]  hi_run, lo_run;
  logic [8:0]  band_found, band_trial;

  assign band_found = too_fast ? band & ~(9'd1 << index) : band;
  assign band_trial = band_found | (9'd1 << (index - 4'd1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      band        <= BAND_START;
      hold        <= 1'b1;
      en          <= 1'b0;
      search      <= 1'b1;
      lock        <= 1'b0;
      lol_event   <= 1'b0;
      cal_err     <= 1'b0;
      measuring   <= 1'b0;
      index       <= 4'd8;
      timer       <= '0;
      run         <= '0;
      cal_timer   <= '0;
      searched    <= 1'b0;
      at_low      <= 1'b0;
      at_high     <= 1'b0;
      hi_run      <= '0;
      lo_run      <= '0;
      count_start <= '0;
    end else begin
      lol_event <= 1'b0;

      if (!start) begin
        state   <= IDLE;
        band    <= BAND_START;
        hold    <= 1'b1;
        en      <= 1'b0;
        search  <= 1'b1;
        lock    <= 1'b0;
        cal_err <= 1'b0;
        timer   <= '0;
      end else begin
        case (state)

          // settle of bias, DAC filter and regulator
          IDLE: begin
            state <= SETTLE;
            en    <= 1'b1;
            timer <= '0;
          end

          SETTLE: begin
            timer <= timer + 16'd1;
            if (timer >= settle_cycles - 16'd1) begin
              if (manual) begin
                state     <= ACQUIRE;
                band      <= band_manual;
                hold      <= 1'b0;
                search    <= 1'b0;
                searched  <= 1'b0;
                run       <= '0;
                cal_timer <= '0;
              end else begin
                state     <= SEARCH;
                band      <= BAND_START;
                index     <= 4'd8;
                measuring <= 1'b0;
                timer     <= '0;
              end
            end
          end

          // binary search, one code bit per count of DIVCLK over 256 REFCLK cycles
          SEARCH: begin
            timer <= timer + 16'd1;
            if (!measuring) begin
              if (timer == 16'(SEARCH_WAIT - 1)) begin
                count_start <= divclk_count;
                measuring   <= 1'b1;
                timer       <= '0;
              end
            end else if (timer == 16'(SEARCH_SPAN - 1)) begin
              measuring <= 1'b0;
              timer     <= '0;
              if (index == 4'd0) begin
                state     <= ACQUIRE;
                band      <= band_found;
                hold      <= 1'b0;
                search    <= 1'b0;
                searched  <= 1'b1;
                at_low    <= band_found == 9'd0;
                at_high   <= band_found == 9'd511;
                run       <= '0;
                cal_timer <= '0;
              end else begin
                band  <= band_trial;
                index <= index - 4'd1;
              end
            end
          end

          // hold released, waiting for pe_ok in 64 consecutive cycles
          ACQUIRE: begin
            if (manual) band <= band_manual;

            if (pe_ok) run <= run + 7'd1;
            else       run <= '0;

            if (cal_timer != 11'(CAL_SPAN)) cal_timer <= cal_timer + 11'd1;

            if (pe_ok && run == 7'(LOCK_RUN - 1)) begin
              state  <= LOCKED;
              lock   <= 1'b1;
              run    <= '0;
              hi_run <= '0;
              lo_run <= '0;
              timer  <= '0;
            end else if (searched && cal_timer == 11'(CAL_SPAN) &&
                         ((at_high && vc_hi) || (at_low && vc_lo))) begin
              state   <= STOPPED;
              cal_err <= 1'b1;
            end
          end

          // locked: loss of lock on 8 misses, drift tracking
          LOCKED: begin
            if (manual) band <= band_manual;

            if (!pe_ok) run <= run + 7'd1;
            else        run <= '0;

            if ((!pe_ok && run == 7'(MISS_RUN - 1)) || watchdog_event) begin
              lock      <= 1'b0;
              lol_event <= 1'b1;
              run       <= '0;
              cal_timer <= '0;
              timer     <= '0;
              if (manual) begin
                state <= ACQUIRE;
              end else begin
                state     <= SEARCH;
                band      <= BAND_START;
                index     <= 4'd8;
                measuring <= 1'b0;
                hold      <= 1'b1;
                search    <= 1'b1;
              end
            end else if (track && !manual) begin
              if (timer != 16'd0) begin
                timer  <= timer - 16'd1;
                hi_run <= '0;
                lo_run <= '0;
              end else begin
                hi_run <= vc_hi ? hi_run + 6'd1 : '0;
                lo_run <= vc_lo ? lo_run + 6'd1 : '0;
                if (vc_hi && hi_run == 6'(TRACK_RUN - 1)) begin
                  if (band != 9'd511) band <= band + 9'd1;
                  timer <= 16'(TRACK_WAIT);
                end else if (vc_lo && lo_run == 6'(TRACK_RUN - 1)) begin
                  if (band != 9'd0) band <= band - 9'd1;
                  timer <= 16'(TRACK_WAIT);
                end
              end
            end
          end

          // calibration cannot succeed: stopped until start is cleared
          default: begin
            state <= STOPPED;
          end

        endcase
      end
    end
  end

endmodule
