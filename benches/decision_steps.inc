* transient to tstop with the latch's decisions under the tight truncation-error bound
* ngspice drops trtol to 1 for the whole run when XSPICE devices are present. The bridges and the cosim
* model add no truncation error of their own, so the run is relaxed to the standard 7, except for
* decision_s after every rise of the strobe named by the variable strobe, where trtol stays at 1. A decision
* close to the latch's threshold comes out the other way at 7 (see the design failures).
* Device bypass, which reuses a device's last evaluation while its terminal voltages move less than the
* tolerances, is on only between the decisions of a search. Its errors move OUT by up to 0.5 mV in the
* closed loop, against a settling band of 0.4 mV with no input, so it stays off from the last of the
* deck's decisions (a search) until the next search's first, and for good once the deck's searches are
* over, so that the shorter refresh that may follow runs without it.
set xtrtol=7
option bypass=0
let stops = 0
* decisions, the decisions of one search, and searches, the searches that use bypass, must come from the deck
let decided = 0 * decisions + 0 * searches
let searched = 0
stop when $strobe > 0.1
tran 2n $&tstop 0 10n
let now = time[length(time) - 1]
while now < tstop
  let stops = stops + 1
  if stops > 40
    break
  end

  * tight bound through the decision
  let until = now + decision_s
  delete all
  set xtrtol=1
  option bypass=0
  stop when time > $&until
  resume
  delete all
  set xtrtol=7
  let decided = decided + 1
  if decided < decisions
    if searched < searches
      option bypass=1
      echo "bypass on from $&until s"
    end
  else
    let decided = 0
    let searched = searched + 1
    echo "bypass off from $&until s"
  end

  * relaxed until the next rise; a resume after the end would start the run again
  let now = time[length(time) - 1]
  if now < tstop
    stop when $strobe < 0.1
    resume
    delete all
  end
  let now = time[length(time) - 1]
  if now < tstop
    stop when $strobe > 0.1
    resume
    delete all
  end
  let now = time[length(time) - 1]
end
