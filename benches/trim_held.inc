* held gain, clocked, read 300 ps into the second hold phase, where the run ends
* The first point of each run is its operating point in track, which gives the track gain too.
* A 10 ps step limit moves the held gain by 0.003 dB from 5 ps and saves a third of the steps.
* Each code has its own measure names, since a failed measure keeps an old value.
* The held runs' operating points get up to 100 iterations a gmin step: with 20, one tt
* mismatch draw at code 0 failed gmin stepping, source stepping and the transient ramp alike.
option itl2=100
foreach code 0 255
  alter vgcode dc = $code
  alter vinp dc = $vhi
  set before = "$curplot"
  tran 2p 1.3n 0 10p
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no transient at gain code $code"
    quit 1
  end
  let vout = v(outp) - v(outn)
  let level = vout[0]
  set track_up = "$&level"
  meas tran up_$code find vout at=1.3n
  let level = up_$code
  set held_up = "$&level"
  alter vinp dc = $vlo
  set before = "$curplot"
  tran 2p 1.3n 0 10p
  strcmp same "$curplot" "$before"
  if $same = 0
    echo "Error: no transient at gain code $code"
    quit 1
  end
  let vout = v(outp) - v(outn)
  meas tran down_$code find vout at=1.3n
  let gain = ($track_up - vout[0])/0.2
  echo "track $code $&gain" >> trim.txt
  let gain = ($held_up - down_$code)/0.2
  echo "held $code $&gain" >> trim.txt
end
