// Frame timing that the sequencer's testbenches check against.
package frame_reference;

  function automatic int frame_length(input int n);
    return 80 + 8 * n;
  endfunction

  // {valid, bin} in half cycle h of a frame with hold n (h = 2c in the high half of cycle c, 2c + 1 in its low half)
  function automatic logic [2:0] expected_valid(input int h, input int n);
    int r;
    r = 16 + 8 * n;
    for (int k = 0; k < 4; k++)
      if (h >= 2 * (r + 16 * k + 12) && h < 2 * (r + 16 * k + 15) + 1) return {1'b1, 2'(k)};
    return 3'b000;
  endfunction

endpackage
