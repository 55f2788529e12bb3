* parameters
.param q=2
