* Surroundings for the deck expansion test
.subckt karis_channel a b
r1 a b 1k
.ends karis_channel
vwide wide_source 0 1.8
+ ac 0
rwide wide_source wide 1k
vkept kept 0 0.5
