.control
* The trim search runs first and leaves the codes in the trim sources and in codes.

* DELIVERING AT THE CODES FOUND
* The controls as the sequencer leaves them after done: output cascodes and half-LSB legs on,
* calibration cascodes, sink and comparator off, every branch parked.
if vecmin(codes) >= 0
  alter vcal = 0
  alter vdeliver = $&high
  alter vaz = $&high
  set numdgt=10
  setplot const
  op
  foreach branch 0 1 2 3
    let output$branch = i(vout$branch)
    print output$branch
  end
end
.endc
