# Title
