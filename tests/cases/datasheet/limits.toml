# Locked part of the small configuration
kind = "models"
kit = "nokit"

[[spec]]
name = "settling"
figure = "settling.settle_us"
max = 2
unit = "us"
about = "Step settles to 0.5 LSB"

[[spec]]
name = "trim_span"
figure = "trim.span_lsb"
min = 31.75
unit = "LSB"
about = "Trim span"

[[spec]]
name = "switch_error"
figure = "carry.switch_error_lsb"
min = -0.2
max = 0.2
unit = "LSB"
about = "Switch-resistance error at the major carry"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.9
unit = "LSB"
about = "DNL, model"
samples = 3

[[spec]]
name = "model_agreement"
figure = "agreement.inl_error_lsb"
max = 0.2
unit = "LSB"
about = "Model against transistors"
