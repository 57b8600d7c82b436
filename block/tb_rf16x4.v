// Read-back testbench of ardom_rf16x4, run on an SDF-annotated netlist by block/sim.py
`timescale 1ns/1ps
module tb_rf16x4;
	localparam real PERIOD = `PERIOD_NS;
	localparam real INPUT_DELAY = `INPUT_DELAY_NS;
	localparam real OUTPUT_DELAY = `OUTPUT_DELAY_NS;

	reg clk, we;
	reg [3:0] waddr, wdata, raddr;
	wire [3:0] rdata;

	ardom_rf16x4 dut (.clk(clk), .we(we), .waddr(waddr), .wdata(wdata), .raddr(raddr), .rdata(rdata));

`ifdef SDF_FILE
	initial $sdf_annotate(`SDF_FILE, dut);
`endif

	initial clk = 1'b1;
	always #(PERIOD / 2) clk = ~clk;

	// reference contents
	reg [3:0] memory [0:15];

	// reads in flight: stage 0 was driven this cycle, stage 2 two cycles ago
	reg [3:0] pipe_word [0:2];
	reg [3:0] pipe_data [0:2];
	reg pipe_check [0:2];
	reg [8*12-1:0] pipe_kind [0:2];

	integer errors, words_read, word, stage;

	// Without annotated delays rdata changes at the falling edge itself, and the read data
	// would race the gates' precharge, so such a run fails.
	realtime last_fall = -1.0;
	reg zero_delay = 1'b0;
	always @(negedge clk) last_fall = $realtime;
	always @(rdata)
		if ($realtime == last_fall && !zero_delay) begin
			$display("rdata changed at the falling edge itself: the netlist has no delays");
			zero_delay = 1'b1;
			errors = errors + 1;
		end

	// probe of the clkg margins at the diode-footed gate's A5, for comparison with OpenSTA's
	realtime clkg_rise = -1.0, input_rise = -1.0, input_fall = -1.0;
	reg probed_rise = 1'b0, probed_fall = 1'b0;
	always @(posedge dut.u_or1.CLK) clkg_rise = $realtime;
	always @(posedge dut.u_or1.A5) begin
		input_rise = $realtime;
		if (!probed_rise && clkg_rise >= 0) begin
			$display("probe u_or1 A5 rise %.4f", input_rise - clkg_rise);
			probed_rise = 1'b1;
		end
	end
	always @(negedge dut.u_or1.A5) input_fall = $realtime;
	always @(negedge dut.u_or1.CLK)
		if (!probed_fall && input_fall > clkg_rise && input_rise > clkg_rise && clkg_rise >= 0) begin
			$display("probe u_or1 A5 fall %.4f", $realtime - input_fall);
			probed_fall = 1'b1;
		end

	// Inputs change INPUT_DELAY after a falling edge, as the SDC assumes. A read's address is
	// taken at the next falling edge, the gates evaluate while clk is high, and rdata captures
	// their outputs at the falling edge after that, so rdata is checked OUTPUT_DELAY before the
	// third falling edge.
	task cycle(input write, input [3:0] address, input [3:0] data, input [3:0] read, input check,
	           input [8*12-1:0] kind);
		begin
			@(negedge clk);
			#(INPUT_DELAY);
			we = write;
			waddr = address;
			wdata = data;
			raddr = read;

			for (stage = 2; stage > 0; stage = stage - 1) begin
				pipe_word[stage] = pipe_word[stage - 1];
				pipe_data[stage] = pipe_data[stage - 1];
				pipe_check[stage] = pipe_check[stage - 1];
				pipe_kind[stage] = pipe_kind[stage - 1];
			end

			// The write and the read address are registered at the same falling edge and the
			// gates evaluate after it, so a read of the word being written returns the new data.
			pipe_word[0] = read;
			pipe_data[0] = (write && address == read) ? data : memory[read];
			pipe_check[0] = check;
			pipe_kind[0] = kind;
			if (write)
				memory[address] = data;

			#(PERIOD - INPUT_DELAY - OUTPUT_DELAY);
			if (pipe_check[2]) begin
				if (pipe_kind[2] == "read-back")
					words_read = words_read + 1;
				if (rdata !== pipe_data[2]) begin
					$display("mismatch (%0s): word %0d, expected %b, got %b", pipe_kind[2],
					         pipe_word[2], pipe_data[2], rdata);
					errors = errors + 1;
				end
			end
		end
	endtask

	// word address and data differ in every word
	function [3:0] pattern(input [3:0] address);
		pattern = 4'd7 * address + 4'd3;
	endfunction

	initial begin
		errors = 0;
		words_read = 0;
		we = 1'b0;
		waddr = 4'd0;
		wdata = 4'd0;
		raddr = 4'd0;
		for (stage = 0; stage < 3; stage = stage + 1)
			pipe_check[stage] = 1'b0;

		// every read address before any write, unchecked because the store has no reset
		for (word = 0; word < 16; word = word + 1)
			cycle(1'b0, 4'd0, 4'd0, word, 1'b0, "");

		// write every word
		for (word = 0; word < 16; word = word + 1)
			cycle(1'b1, word, pattern(word), 4'd0, 1'b0, "");

		// read every word back
		for (word = 0; word < 16; word = word + 1)
			cycle(1'b0, 4'd0, 4'd0, word, 1'b1, "read-back");

		// word 6 read and written in the same cycle returns the new data
		cycle(1'b1, 4'd6, ~pattern(4'd6), 4'd6, 1'b1, "same cycle");

		// Word 11 read in the cycle before its write returns the old data, because rdata takes
		// it at the same falling edge that registers the write.
		cycle(1'b0, 4'd0, 4'd0, 4'd11, 1'b1, "before write");
		cycle(1'b1, 4'd11, ~pattern(4'd11), 4'd0, 1'b1, "during write");
		cycle(1'b0, 4'd0, 4'd0, 4'd11, 1'b1, "after write");

		// drain
		for (word = 0; word < 2; word = word + 1)
			cycle(1'b0, 4'd0, 4'd0, 4'd0, 1'b0, "");

		if (errors == 0 && words_read == 16)
			$display("read-back: PASS, %0d words", words_read);
		else
			$display("read-back: FAIL, %0d errors", errors);
		$finish;
	end
endmodule
