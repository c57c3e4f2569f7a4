// Angle arithmetic shared by the model's testbenches.
package phase_math;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Into (-180, 180] degrees
  function automatic real wrap(input real degrees);
    real wrapped;
    wrapped = degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    return wrapped == -180.0 ? 180.0 : wrapped;
  endfunction

endpackage
