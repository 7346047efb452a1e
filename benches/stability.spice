hosta-charge channel: loop margins in the transfer and reset phases
.include static_pair.spice

.tran 1n {1.5 * period + 0.5u} 0 20n

.control
set wr_singlescale
set wr_vecnames
run

* hold every bootstrap top where the transient left it
let last = length(time) - 1
foreach copy p1 p2
  foreach switch reset_p reset_n hold_p hold_n transfer_p transfer_n hold_xp hold_xn transfer_xp
+ transfer_xn drive_mass drive_ref
    let level = v(x{$copy}.x{$switch}.top)[last]
    alter vforce_{$copy}{$switch} dc = $&level
    alter rforce_{$copy}{$switch} = 1e9
  end
end

* no excitation but the probes
alter @vvcm[acmag] = 0

* transfer phase, differential loop
alter @vprobe2p[acmag] = 1
alter @vprobe2n[acmag] = 1
alter @vprobe2n[acphase] = 180
ac dec 40 10k 2g
let va = v(vgp2) - v(vgn2)
let vb = v(inp2) - v(inn2)
set voltage_run = $curplot
alter @vprobe2p[acmag] = 0
alter @vprobe2n[acmag] = 0
alter @iprobe2p[acmag] = 1
alter @iprobe2n[acmag] = 1
alter @iprobe2n[acphase] = 180
ac dec 40 10k 2g
let ifwd = i(vprobe2n) - i(vprobe2p)
let iret = 2 - ifwd
let va_re = real({$voltage_run}.va)
let va_im = imag({$voltage_run}.va)
let vb_re = real({$voltage_run}.vb)
let vb_im = imag({$voltage_run}.vb)
let ifwd_re = real(ifwd)
let ifwd_im = imag(ifwd)
let iret_re = real(iret)
let iret_im = imag(iret)
wrdata loop_diff_p2.txt va_re va_im vb_re vb_im ifwd_re ifwd_im iret_re iret_im
alter @iprobe2p[acmag] = 0
alter @iprobe2n[acmag] = 0

* transfer phase, common-mode loop
alter @vprobe2c[acmag] = 1
ac dec 40 10k 2g
let va = v(cmfbl2)
let vb = v(cmfba2)
set voltage_run = $curplot
alter @vprobe2c[acmag] = 0
alter @iprobe2c[acmag] = 1
ac dec 40 10k 2g
let ifwd = -i(vprobe2c)
let iret = 1 - ifwd
let va_re = real({$voltage_run}.va)
let va_im = imag({$voltage_run}.va)
let vb_re = real({$voltage_run}.vb)
let vb_im = imag({$voltage_run}.vb)
let ifwd_re = real(ifwd)
let ifwd_im = imag(ifwd)
let iret_re = real(iret)
let iret_im = imag(iret)
wrdata loop_cm_p2.txt va_re va_im vb_re vb_im ifwd_re ifwd_im iret_re iret_im
alter @iprobe2c[acmag] = 0

* reset phase, differential loop
alter @vprobe1p[acmag] = 1
alter @vprobe1n[acmag] = 1
alter @vprobe1n[acphase] = 180
ac dec 40 10k 2g
let va = v(vgp1) - v(vgn1)
let vb = v(inp1) - v(inn1)
set voltage_run = $curplot
alter @vprobe1p[acmag] = 0
alter @vprobe1n[acmag] = 0
alter @iprobe1p[acmag] = 1
alter @iprobe1n[acmag] = 1
alter @iprobe1n[acphase] = 180
ac dec 40 10k 2g
let ifwd = i(vprobe1n) - i(vprobe1p)
let iret = 2 - ifwd
let va_re = real({$voltage_run}.va)
let va_im = imag({$voltage_run}.va)
let vb_re = real({$voltage_run}.vb)
let vb_im = imag({$voltage_run}.vb)
let ifwd_re = real(ifwd)
let ifwd_im = imag(ifwd)
let iret_re = real(iret)
let iret_im = imag(iret)
wrdata loop_diff_p1.txt va_re va_im vb_re vb_im ifwd_re ifwd_im iret_re iret_im
alter @iprobe1p[acmag] = 0
alter @iprobe1n[acmag] = 0

.endc
.end
