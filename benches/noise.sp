orcgain noise: output noise with the switches held in phase 1 and phase 2, gain 4
*============================================================================
* noise.sp  noise spectra of the held gain stage for the kT/C estimate
*============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/held_stage.spice

.control
set wr_singlescale
set wr_vecnames
alterparam gain_four = 1
let number = 0
foreach config p1 p2
  let number = number + 1
  if number = 1
    alterparam held_two = 0
    alterparam last_fall = 10u
    set stop_at = 1.7u
  else
    alterparam held_two = 1
    alterparam last_fall = 1.5u
    set stop_at = 1.9u
  end
  reset

  .include $ROOT/benches/held_stage.control

  * phase 1 leaves its noise on the summing nodes, phase 2 at the outputs
  alter vinp acmag = 1
  save all
  if number = 1
    noise v(sump, sumn) vinp dec 20 1k 10g
  else
    noise v(outp, outn) vinp dec 20 1k 10g
  end
  setplot noise1
  wrdata noise_{$config}.txt onoise_spectrum
end
.endc
.end
