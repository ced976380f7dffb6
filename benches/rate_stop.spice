* Stop chain of the rate benches

* Start at the end of the first reset, with a window of tstop seconds
delete all
stop when v(xdut.vap) > 2.4
tran 10n $tstop 0 300u
let guard = $tstop - 0.1m

* Run on to the rise of VAP that ends each of the periods, unless the window ran out.
* Count in a vector, because ngspice takes a repeat count when it parses the enclosing loop, before the loop's own
* set of periods has run.
let periods_left = $periods
while periods_left > 0
  let last = length(time) - 1
  if time[last] < guard
    delete all
    stop when v(xdut.vap) < 0.6
    resume
  end
  let last = length(time) - 1
  if time[last] < guard
    delete all
    stop when v(xdut.vap) > 2.4
    resume
  end
  let periods_left = periods_left - 1
end
