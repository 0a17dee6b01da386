corners = ["tt_025C_3v30"
