# ----------------------------------------------------------------------------------------------------
# los_channel.toml: LOS set of the modified Saleh-Valenzuela channel
# ----------------------------------------------------------------------------------------------------
# IEEE P802.15 SG3a, "Channel Modeling Sub-committee Report Final", section on the proposed model
# (the modified S-V model), LOS parameter set. The two lognormal fading terms are taken as one total
# term, and the shadowing term is left out because every realisation is normalised to unit energy.

cluster_decay_ns   = 16.0    # Gamma
ray_decay_ns       = 1.6     # gamma
cluster_spacing_ns = 60.0    # 1 / Lambda
ray_spacing_ns     = 0.5     # 1 / lambda
fading_db          = 4.8

# Clusters end 10 Gamma after the first, rays 10 gamma after their cluster, where the mean power of
# a path has fallen by 43 dB.
cut_decays         = 10
