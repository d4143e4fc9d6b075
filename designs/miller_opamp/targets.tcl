# Design targets at the worst corner on the schematic, which the search aims at. Phase margin keeps
# 2.5 degrees for extraction (64.2 to 61.7 on the hand-sized block), so that 60.5, 10 % inside the
# 55 degree limit, holds after it.
dict create \
    gain_db   {min 80} \
    pm_deg    {min 63.5} \
    ugb_khz   {min 650} \
    iq_ua     {max 6} \
    offset_mv {max 8}
