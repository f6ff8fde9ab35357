# div2: a header shared across latches joined slave and master nodes

**Seen.** To save two devices, the slave's writers shared the master keeper's header and
footer (both on while PH is high). div2 then toggled in rcv_tb.sp at tt, but while PH was low
the slave held S at 0.52 V and SB at 0.09 V, and the master's high side sat at 0.60 V, not
at vdd.

**Cause.** With PH low the shared header and footer float. S then reached M through two
conducting pmos (a writer and a master keeper device) across the floating header, and SB
reached MB the same way through the nmos side: the slave keeper and the master's driver fought
through that path.

**Fix.** The slave writers got their own header and footer, and the master keeper became a
plain always-on cross-coupled pair (written through nmos passes), which took back the two
devices. Both latches now hold full levels.
