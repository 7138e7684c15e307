`timescale 1ps/1fs
// Ladder levels for the presets and the vctl window.
module ptap_bias (
  output real vmid,
  output real vfast,
  output real vlo,
  output real vhi
);

  initial begin
    vmid = 0.0;
    vfast = 0.0;
    vlo = 0.0;
    vhi = 0.0;
    wait (ptap_params::loaded);
    vmid = ptap_params::vmid_v;
    vfast = ptap_params::vfast_v;
    vlo = ptap_params::vlo_v;
    vhi = ptap_params::vhi_v;
    assert (vlo < vmid && vmid < vhi && vmid < vfast)
      else $fatal(1, "%m: levels out of order (vlo %g, vmid %g, vhi %g, vfast %g)", vlo, vmid, vhi, vfast);
  end

endmodule
