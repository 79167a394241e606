* ------------------------------------------------------------------------------------------
* blocks_noise_edge: edge path noise at the multiplexer's output crossing
* ------------------------------------------------------------------------------------------
* The path that times a divider edge, at its crossing: a phase buffer, the three 2:1 levels of
* the multiplexer and the follower that clocks the final flop (fk), all phmux's own
* subcircuits, each at the balanced point that it passes through at the edge. The final flop
* and the converter are not in it: they are bistable at balance. Stand-ins, named so: the
* ring's outputs (both at their 2.0 V crossing), the 20 uA reference, and select lines from
* followers of bench CML levels. Each 2:1 level takes the level below on both inputs. The
* output noise is differential, v(fk_p, fk_n); edge_slew is measured at the same node.

vdda  vdda 0 {vdd} ac 1
vph   ph 0 2.0
iib   vdda phmux 20u
xpmb  vdda 0 phmux vtb vtbl vcas phmux_bias

* select lines: followers of a CML high (VDDA) and low (VDDA - 0.35 V)
vlo   sel_lo vdda -0.35
xsel  vdda 0 vdda sel_lo s_p s_n phmux_efs lr=50.3u
xws_p s_p 0 cparasitic c=15f
xws_n s_n 0 cparasitic c=15f

xbuf  vdda 0 ph ph vtb vcas m_p m_n phmux_phbuf
xwm_p m_p 0 cparasitic c=10f
xwm_n m_n 0 cparasitic c=10f
xma   vdda 0 m_p m_n m_p m_n s_p s_n ma_p ma_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xme   vdda 0 ma_p ma_n ma_p ma_n s_p s_n me_p me_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xmg   vdda 0 me_p me_n me_p me_n s_p s_n fp_p fp_n vtbl phmux_mux2 lrl=8.81u lre=4.86u
xwa_p ma_p 0 cparasitic c=5f
xwa_n ma_n 0 cparasitic c=5f
xwe_p me_p 0 cparasitic c=5f
xwe_n me_n 0 cparasitic c=5f
xeff  vdda 0 fp_p fp_n fk_p fk_n phmux_ef lr=31.9u
xwk_p fk_p 0 cparasitic c=15f
xwk_n fk_n 0 cparasitic c=15f

.control
noise v(fk_p, fk_n) vdda dec 4 1k 100meg
setplot const
let vnoise = noise1.onoise_spectrum*noise1.onoise_spectrum
if length(vnoise) <> 21
  echo "Error: blocks_noise_edge: the noise run did not give 21 points"
  quit 1
end
let k = 0
while k < 21
  let nk = vnoise[k]
  if k < 10
    echo "noise_edge_0$&k = $&nk"
  else
    echo "noise_edge_$&k = $&nk"
  end
  let k = k + 1
end
.endc
