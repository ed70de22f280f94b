* RESET TAKE
* Current pushed into int on top of the null, as the skim current is at a row change. The CTIA in reset
* takes it with an input error of I/gm, and int runs away once the tail current is spent; the current at
* 0.5 V of movement is the most it takes. The deck provides inull (into int) and the null in $nullv, and
* runs this with the reset closed. The sweep starts on the null, so its first point is the reset point.
* A sweep in which int never rises 0.5 V measured nothing and stops the bench with exit code 1.

.control
let take_stop = $nullv + 40e-6
dc inull $nullv $&take_stop 0.25e-6
let take_int0 = v(int)[0]
let take_move = v(int) - take_int0
if vecmax(take_move) <= 0.5
  echo "reset take: int never rose 0.5 V over 40 uA"
  quit 1
end
meas dc itake when take_move=0.5 rise=1
let take_ua = (itake - $nullv)*1e6
echo "reset_take_ua = $&take_ua"
alter inull dc = $nullv
.endc
