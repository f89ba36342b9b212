* seeded input noise
* the comparators' input noise estimated from .noise by the offset bench on
* the extracted core (signoff sim offset --samples 0 at each corner on commit
* 1b3cf4d: noise_uv = 80.0 at tt, 64.3 at ss_cold, 89.3 at ss_hot and 99.8 at
* ff_hot), rounded up to the next 20 uV and chosen by the corner's temperature
* and supply, held for 100 ns a sample, about the first stage's bandwidth
.param noise_step=100n

* seeded gaussian samples; they start 7.3 ns late because a noise breakpoint
* that falls on a stimulus breakpoint stops the transient with "timestep too small"
vnoise_unit noise_unit 0 trrandom(2 {noise_step} 7.3n 1 0)
bnoise signal noisy v = v(noise_unit) * (temper > 50 ? 100u : 80u)
