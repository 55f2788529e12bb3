* parameters
.param p=1
