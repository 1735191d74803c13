name = "general"
top = gmbias_general
