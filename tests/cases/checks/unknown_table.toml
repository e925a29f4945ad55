# Neither rings nor shields

[[guard]]
name = "guard"
