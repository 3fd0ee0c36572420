Input common-mode range of ota_bulk: the differential DC loop gain at unity feedback as the shift moves
* signoff supplies the corner's .lib lines, .temp, the mismatch seed, {vdd} and the cell ota_bulk.

.param iref=0.5u shift=0.3

VDD vdd 0 {vdd}
VREF vref 0 {vdd/2}
VREFIN vrefin 0 {0.75*vdd}
IBIAS vdd ibias {iref}

XDUT vdd 0 inp inn voutp voutn vref vrefin cmfb cmfb ibias ota_bulk
CLP voutp 0 2p
CLN voutn 0 2p

* the loop bench's probe in the shared feedback network
VSHP fp voutp {shift}
VSHN fn voutn {shift}
VTP inn fp dc 0 ac 0
VTN inp fn dc 0 ac 0
ITP 0 fp dc 0 ac 0
ITN 0 fn dc 0 ac 0

* The input common mode at the operating point, carried into the AC results: the AC value of BCM is its
* DC input times the unit AC of VUNIT. Nothing else hangs on these two nodes.
VUNIT unit 0 dc 0 ac 1
BCM icm 0 v = v(unit) * (v(inp) + v(inn)) / 2

.control
* Source stepping settles the cold corners in a fraction of the time that gmin stepping takes.
option gminsteps=0

* the walk's state, in the const plot, which every analysis can read and destroy all keeps
setplot const
let top = @vdd[dc]
let start = @vshp[dc]
let floor_db = 55
let coarse = 0.025
let fine = 0.005
let reach = 1.5
let sh = 0
let step = 0
let end = 0
let passes = 0
let found = 0
let at_end = 0
let done = 0
let icm = 0
let gain = 0
let beyond = 0
let edge = 0
let edge_shift = 0
let pass_icm = 0
let pass_gain = 0
let pass_sh = 0
let part = 0

* The output common mode does not stay at VREF (the CMFB's loop gain is a few dB), so the input common
* mode is read at every point rather than taken from the shift. Each side walks out from the bench's own
* shift, 50 mV a step while the gain is more than 10 dB above the floor and 25 mV below that. Once a point
* falls under the floor, the walk goes back to the last point that held and on in 5 mV steps to the edge.
foreach side -1 1
  let const.sh = const.start
  let const.step = $side * const.coarse
  let const.end = const.top * ($side + 1) / 2
  let const.passes = 0
  let const.found = 0
  let const.at_end = 0
  let const.done = 0
  while const.done eq 0
    alter vshp dc = $&const.sh
    alter vshn dc = $&const.sh

    * voltage injection
    alter vtp acmag = 1
    alter vtn acmag = 1
    alter vtn acphase = 180
    alter itp acmag = 0
    alter itn acmag = 0
    ac lin 1 1 1
    let tv = -(v(fp) - v(fn)) / (v(inn) - v(inp))
    let const.icm = real(v(icm))
    set voltage = $curplot

    * current injection
    alter vtp acmag = 0
    alter vtn acmag = 0
    alter itp acmag = 1
    alter itn acmag = 1
    alter itn acphase = 180
    ac lin 1 1 1
    let idiff = i(vtp) - i(vtn)
    let ti = -(idiff + 2) / idiff
    let tv = {$voltage}.tv
    let const.gain = real(db((tv * ti - 1) / (tv + ti + 2)))
    destroy all
    echo "point: shift $&const.sh V, input common mode $&const.icm V, loop gain $&const.gain dB"

    let const.beyond = $side * (const.icm - const.end) ge 0
    if const.gain ge const.floor_db
      if const.beyond
        let const.edge = const.end
        let const.part = (const.end - const.pass_icm) / (const.icm - const.pass_icm)
        let const.edge_shift = const.pass_sh + const.part * (const.sh - const.pass_sh)
        let const.at_end = 1
        let const.found = 1
        let const.done = 1
      else
        let const.pass_icm = const.icm
        let const.pass_gain = const.gain
        let const.pass_sh = const.sh
        let const.passes = const.passes + 1
        if const.gain gt const.floor_db + 10
          let const.sh = const.sh + 2 * const.step
        else
          let const.sh = const.sh + const.step
        end
      end
    else
      if const.passes eq 0
        echo "note: the loop gain is under 55 dB at the bench's own shift, so there is no range"
        let const.done = 1
      else
        if abs(const.step) gt 1.5 * const.fine
          let const.step = $side * const.fine
          let const.sh = const.pass_sh + const.step
        else
          let const.part = (const.floor_db - const.pass_gain) / (const.gain - const.pass_gain)
          let const.edge = const.pass_icm + const.part * (const.icm - const.pass_icm)
          let const.edge_shift = const.pass_sh + const.part * (const.sh - const.pass_sh)
          if $side * (const.edge - const.end) ge 0
            let const.edge = const.end
            let const.part = (const.end - const.pass_icm) / (const.icm - const.pass_icm)
            let const.edge_shift = const.pass_sh + const.part * (const.sh - const.pass_sh)
            let const.at_end = 1
          end
          let const.found = 1
          let const.done = 1
        end
      end
    end
    if const.done eq 0 and abs(const.sh - const.start) gt const.reach
      echo "note: the walk found no edge after a shift of $&const.pass_sh V, input common mode $&const.pass_icm V"
      let const.done = 1
    end
  end

  * A range that reaches the end of the sweep prints the end, flagged, and says so.
  if const.found
    if $side lt 0
      let icm_low_v = const.edge
      let icm_low_shift_v = const.edge_shift
      let icm_low_at_end = const.at_end
      print icm_low_v icm_low_shift_v icm_low_at_end
    else
      let icm_high_v = const.edge
      let icm_high_shift_v = const.edge_shift
      let icm_high_at_end = const.at_end
      print icm_high_v icm_high_shift_v icm_high_at_end
    end
    if const.at_end
      echo "note: the loop gain holds 55 dB to the end of the sweep at $&const.end V"
    end
  end
end
.endc
.end
