// Testbench helpers

// Count unknown outputs once reset has been applied
wire [22:0] all_outputs = {busy, refused, en, phase, msw, nsw, hs1, hs2, ls1, ls2, sd, dump,
                           tick};

always @(all_outputs or reset_applied) begin
    if (reset_applied && $isunknown(all_outputs)) begin
        reset_unknown++;
        $display("  unknown output at %0t: %b", $time, all_outputs);
    end
end

// Inputs change a quarter clock after a falling edge, well away from both edges
task automatic next_slot();
    @(negedge clk);
    #(PERIOD / 4);
endtask

task automatic settle();
    if ($time % PERIOD != PERIOD / 4) next_slot();
endtask

task automatic clocks(int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 10);
endtask

task automatic set_pulse(bit anodic, int m, int n, int width_cath, int width_ip,
                         int width_anod, int width_dis);
    anodic_first = anodic;
    mcode = 3'(m);
    ncode = 4'(n);
    t_cath = 8'(width_cath);
    t_ip = 8'(width_ip);
    t_anod = 8'(width_anod);
    t_dis = 8'(width_dis);
endtask
