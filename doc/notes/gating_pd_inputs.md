# Logic levels toggling in power-down

The first `gating` bench kept its Carry pattern running after `pd` rose, with `run` still high. At tt it read 639 nA from the gating supply in power-down, against 31 nA for the cosim deck, where the logic's reset drops every level. The toggling `carry_en`, `dn_en` and `half` drove the input gates of gating (the XOR ahead of FF_carry and the half select), which are not behind the `pd` receivers.

The bench now drops every logic level and `run` when `pd` rises, as the logic does. A power-down bench that drives these pins from its own sources must hold them static for the same reason.
